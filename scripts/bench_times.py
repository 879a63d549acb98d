#!/usr/bin/env python3
"""Sum ngspice's own elapsed time over every run of each bench in a sign-off folder."""

import re
import sys
from collections import defaultdict
from pathlib import Path

TIME = re.compile(r"^Total elapsed time \(seconds\) = +([0-9.]+)", re.M)


def bench_times(folder):
    """{bench: (seconds, runs, runs without a time line)} from spec/BENCH/POINT/*.log."""
    totals = defaultdict(lambda: [0.0, 0, 0])
    for log in sorted(Path(folder, "spec").glob("*/*/*.log")):
        if log.name not in ("run.log", "command.log"):
            continue
        entry = totals[log.parent.parent.name]
        found = [float(value) for value in TIME.findall(log.read_text(errors="replace"))]
        entry[0] += sum(found)
        entry[1] += 1
        entry[2] += not found
    return {name: tuple(entry) for name, entry in totals.items()}


def main(argv):
    if len(argv) != 2:
        print("usage: bench_times.py SIGNOFF_FOLDER", file=sys.stderr)
        return 2
    times = bench_times(argv[1])
    if not times:
        print(f"error: no bench logs under {argv[1]}/spec", file=sys.stderr)
        return 1
    print("| Bench | Runs | ngspice seconds | Runs without a time line |")
    print("|---|---|---|---|")
    for name, (seconds, runs, missing) in sorted(times.items()):
        print(f"| {name} | {runs} | {seconds:.1f} | {missing} |")
    print(f"CPU time of all benches: {sum(entry[0] for entry in times.values()) / 60:.1f} min")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
