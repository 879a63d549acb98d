#!/usr/bin/env python3
"""Figures of the sequencer's flow run: worst slacks over both corners, violations and cell area."""

import json
import re
import sys
from pathlib import Path

CORNERS = ("slow", "fast")

# flow metrics counted as violations, from the log of the step that reports them
COUNTED = {
    "5_2_route.json": ["detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets"],
    "6_report.json": ["finish__timing__drv__max_slew", "finish__timing__drv__max_cap",
                      "finish__timing__drv__max_fanout", "finish__timing__drv__setup_violation_count",
                      "finish__timing__drv__hold_violation_count"],
}
AREA = ("6_report.json", "finish__design__instance__area__stdcell")

# cells that the flow may size, buffer or tie off
FREE_MASTERS = re.compile(r"sg13g2_(dfrbpq|tie)")


class ReportError(Exception):
    pass


def read_timing(path):
    """{name: value} of one corner's timing report, every key present and numeric."""
    if not path.is_file():
        raise ReportError(f"no timing report {path}")
    values = {}
    for line in path.read_text().splitlines():
        words = line.split()
        if len(words) == 2 and words[0] != "corner":
            try:
                values[words[0]] = float(words[1])
            except ValueError:
                raise ReportError(f"unreadable line in {path}: {line}") from None
    for key in ("setup_slack_ns", "hold_slack_ns", "unconstrained_endpoints"):
        if key not in values:
            raise ReportError(f"{path} has no {key}")
    if values["unconstrained_endpoints"] != 0:
        raise ReportError(f"{path}: {values['unconstrained_endpoints']:.0f} endpoints have no constraint")
    return values


def read_metric(logs, name, key):
    path = logs / name
    try:
        metrics = json.loads(path.read_text())
    except (OSError, ValueError) as problem:
        raise ReportError(f"unreadable flow metrics {path}: {problem}") from None
    value = metrics.get(key)
    if not isinstance(value, (int, float)) or isinstance(value, bool):
        raise ReportError(f"{path} has no number {key}")
    return value


def read_cells(path):
    """{instance: (master, pins)} from a dump of flow/cells.tcl."""
    if not path.is_file():
        raise ReportError(f"no cell list {path}")
    cells = {}
    for line in path.read_text().splitlines():
        words = line.split()
        if len(words) < 3 or any("=" not in pin for pin in words[2:]):
            raise ReportError(f"unreadable line in {path}: {line}")
        cells[words[0]] = (words[1], dict(pin.split("=", 1) for pin in words[2:]))
    if not cells:
        raise ReportError(f"{path} lists no cells")
    return cells


def drawn_changes(synthesised, final):
    """Kept cells whose master or pin nets differ after the flow, and cells with a supply pin open."""
    changes = []
    for name, (master, pins) in synthesised.items():
        if FREE_MASTERS.match(master):
            continue
        signal = {pin: net for pin, net in pins.items() if pin not in ("VDD", "VSS")}
        if name not in final:
            changes.append(f"{name} removed")
        elif final[name][0] != master:
            changes.append(f"{name} is {final[name][0]}, was {master}")
        elif {pin: final[name][1].get(pin) for pin in signal} != signal:
            changes.append(f"{name} connected otherwise")
    for name, (master, pins) in final.items():
        if pins.get("VDD") != "VDD" or pins.get("VSS") != "VSS":
            changes.append(f"{name} has an open supply pin")
    return changes


def figures(folder):
    """(figures, notes) of a flow run in folder (flow logs, timing reports and cell lists)."""
    logs = folder / "logs_final"
    timing = [read_timing(folder / f"timing_{corner}.txt") for corner in CORNERS]
    notes = []
    violations = 0
    for name, keys in COUNTED.items():
        for key in keys:
            count = read_metric(logs, name, key)
            if count:
                notes.append(f"{key}: {count:g}")
            violations += count
    changes = drawn_changes(read_cells(folder / "synth.cells"), read_cells(folder / "final.cells"))
    notes += changes
    violations += len(changes)
    values = {
        "setup_slack_ns": min(corner["setup_slack_ns"] for corner in timing),
        "hold_slack_ns": min(corner["hold_slack_ns"] for corner in timing),
        "violations": violations,
        "cell_area_um2": read_metric(logs, *AREA),
    }
    return values, notes


def main(argv):
    if len(argv) != 2:
        print("usage: flow_report.py FLOW_FOLDER", file=sys.stderr)
        return 2
    try:
        values, notes = figures(Path(argv[1]))
    except ReportError as problem:
        print(f"error: {problem}", file=sys.stderr)
        return 1
    for note in notes:
        print(f"violation: {note}")
    print(f"setup_slack_ns = {values['setup_slack_ns']:.3f}")
    print(f"hold_slack_ns = {values['hold_slack_ns']:.3f}")
    print(f"violations = {values['violations']:.0f}")
    print(f"cell_area_um2 = {values['cell_area_um2']:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
