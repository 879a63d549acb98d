#!/usr/bin/env python3
"""The results table of a signoff run with the netlist each row was taken on, for the README and the datasheet."""

import argparse
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# What each row's bench simulates. signoff calls a run schematic when any cell in it has no layout,
# and every column bench holds the sequencer's kit cells, the decoder and the clamp generator.
SOURCES = {
    "pattern_typical": "extracted core",
    "pattern": "extracted core",
    "standby": "extracted core",
    "test_mode": "extracted core",
    "access": "extracted core",
    "sense_margin": "extracted core",
    "offset_sigma": "extracted core",
    "read_snm": "schematic bitcell, bitline levels from the extracted core",
    "read_snm_crossings": "schematic bitcell, bitline levels from the extracted core",
    "supply_current": "extracted core",
    "clamp_stability": "schematic",
    "clamp_startup": "schematic",
    "model_agreement": "model against the extracted core",
    "logic_bench": "RTL",
    "logic_reset": "RTL",
    "flow_setup_slack": "routed sequencer",
    "flow_hold_slack": "routed sequencer",
    "flow_violations": "routed sequencer",
    "access_stretch": "extracted core",
    "pattern_1v0": "extracted core",
    "write_margin": "extracted core",
    "offset_history": "extracted core",
    "isolation_drop": "extracted core",
    "q_to_ready": "extracted core",
    "mode_windows": "extracted core",
    "reset_level": "extracted core",
    "ready_cycles": "extracted core",
    "pad_settling": "extracted core",
    "latch_resolve": "extracted core",
}


class TableError(Exception):
    pass


def row_names(config):
    """{about: name} of every [[spec]] row in a configuration and the files it includes."""
    names, pending = {}, [Path(config)]
    while pending:
        path = pending.pop()
        data = tomllib.loads(path.read_text())
        for row in data.get("spec", []):
            names[row["about"]] = row["name"]
        include = data.get("include")
        for item in [include] if isinstance(include, str) else include or []:
            pending.append(ROOT / item)
    return names


def read_table(path):
    lines = [line for line in Path(path).read_text().splitlines() if line.startswith("|")]
    if len(lines) < 3:
        raise TableError(f"{path}: no table rows")
    header = [cell.strip() for cell in lines[0].strip("|").split("|")]
    wanted = ["Row", "Limit", "Worst", "Unit", "Where", "Status"]
    if any(name not in header for name in wanted):
        raise TableError(f"{path}: the header lacks one of {', '.join(wanted)}")
    rows = []
    for line in lines[2:]:
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        if len(cells) != len(header):
            raise TableError(f"{path}: a row with {len(cells)} cells under {len(header)} headings")
        rows.append(dict(zip(header, cells)))
    return rows


def with_sources(rows, names):
    out = []
    for row in rows:
        name = names.get(row["Row"])
        if name is None or name not in SOURCES:
            raise TableError(f"no source known for the row {row['Row']!r}")
        status = row["Status"].replace(" on the schematic", "")
        out.append(dict(row, Name=name, Source=SOURCES[name], Status=status))
    return out


def markdown(rows):
    lines = ["| Row | Limit | Worst | Unit | Where | Netlist | Status |", "|---|---|---|---|---|---|---|"]
    for row in rows:
        lines.append("| " + " | ".join(row[key] for key in ("Row", "Limit", "Worst", "Unit", "Where", "Source", "Status")) + " |")
    return "\n".join(lines)


def list_table(rows):
    """The same table as an reStructuredText list-table."""
    keys = ("Row", "Limit", "Worst", "Unit", "Where", "Source", "Status")
    headings = ("Row", "Limit", "Worst", "Unit", "Where", "Netlist", "Status")
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for cells in [headings] + [tuple(row[key] for key in keys) for row in rows]:
        lines.append(f"   * - {cells[0]}")
        lines += [f"     - {cell}" for cell in cells[1:]]
    return "\n".join(lines)


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", type=Path, help="a signoff output folder, such as build/signoff/datasensecolumn")
    parser.add_argument("--config", default=str(ROOT / "signoff" / "datasensecolumn.toml"))
    parser.add_argument("--rst", action="store_true", help="an reStructuredText list-table instead of Markdown")
    args = parser.parse_args(argv)
    try:
        rows = with_sources(read_table(args.folder / "spec" / "table.md"), row_names(args.config))
    except (TableError, OSError, KeyError, tomllib.TOMLDecodeError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(list_table(rows) if args.rst else markdown(rows))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
