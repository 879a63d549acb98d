#!/usr/bin/env python3
"""Run the sequencer's Icarus testbench and power-up test and print their figures."""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "tests" / "logic"
SOURCES = [BENCH / "column_standin.sv", ROOT / "rtl" / "sequencer.sv"]
DELAY_FILE = BENCH / "dlygate4sd3_typ.sdf"

# testbench top, source and the figure it prints
RUNS = [
    ("sequencer_bench", BENCH / "sequencer_bench.sv", "failures"),
    ("sequencer_reset", BENCH / "sequencer_reset.sv", "reset_unknowns"),
]


class BenchError(Exception):
    pass


def read_count(text, name):
    """The count N of the one line `name = N` in a simulation log."""
    lines = [line.strip() for line in text.splitlines() if re.match(rf"\s*{name}\s*=", line)]
    if len(lines) != 1:
        raise BenchError(f"{len(lines)} lines '{name} = N' in the log, one expected")
    found = re.fullmatch(rf"{name}\s*=\s*(\d+)", lines[0])
    if not found:
        raise BenchError(f"unreadable line: {lines[0]}")
    return int(found.group(1))


def check_log(text):
    """Raise on a line that says the delay annotation or the simulation went wrong."""
    for line in text.splitlines():
        if line.startswith("SDF ") or "error" in line.lower() or "$fatal" in line:
            raise BenchError(f"simulation reported: {line.strip()}")


def kit_models():
    kit = os.environ.get("PDK_ROOT")
    if not kit:
        raise BenchError("PDK_ROOT is not set")
    folder = Path(kit) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "verilog"
    models = [folder / "sg13g2_stdcell.v", folder / "sg13g2_udp.v"]
    for model in models:
        if not model.is_file():
            raise BenchError(f"kit cell model missing: {model}")
    return models


def run(top, source, figure, folder):
    program = folder / f"{top}.vvp"
    command = ["iverilog", "-g2012", "-gspecify", "-I", str(BENCH), "-s", top,
               f"-P{top}.DELAY_FILE=\"{DELAY_FILE}\"", "-o", str(program), str(source),
               *map(str, SOURCES)]
    for model in kit_models():
        command += ["-l", str(model)]
    compiled = subprocess.run(command, capture_output=True, text=True)
    (folder / f"{top}.compile.log").write_text(compiled.stdout + compiled.stderr)
    if compiled.returncode != 0:
        raise BenchError(f"{top} does not compile:\n{compiled.stdout}{compiled.stderr}"[-3000:])

    simulated = subprocess.run(["vvp", "-n", str(program)], capture_output=True, text=True)
    log = simulated.stdout + simulated.stderr
    (folder / f"{top}.log").write_text(log)
    for line in log.splitlines():
        if not line.startswith(f"{figure} ") and "$finish called" not in line:
            print(line)
    if simulated.returncode != 0:
        raise BenchError(f"{top} exited with status {simulated.returncode}")
    check_log(log)
    return read_count(log, figure)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic")
    folder.mkdir(parents=True, exist_ok=True)
    figures = {}
    try:
        for top, source, figure in RUNS:
            figures[figure] = run(top, source, figure, folder)
    except (BenchError, OSError) as problem:
        print(f"error: {problem}", file=sys.stderr)
        return 1
    for figure, value in figures.items():
        print(f"{figure} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
