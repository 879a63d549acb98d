#!/usr/bin/env python3
"""Sum ngspice's own elapsed time over every run of each bench in a sign-off folder."""

import re
import sys
from collections import defaultdict
from pathlib import Path

TIME = re.compile(r"^Total elapsed time \(seconds\) = +([0-9.]+)", re.M)


def run_times(folder):
    """[(bench, point, seconds or None)] for each spec/BENCH/POINT/*.log, None where no time line was found."""
    found = []
    for log in sorted(Path(folder, "spec").glob("*/*/*.log")):
        if log.name not in ("run.log", "command.log"):
            continue
        seconds = [float(value) for value in TIME.findall(log.read_text(errors="replace"))]
        found.append((log.parent.parent.name, log.parent.name, sum(seconds) if seconds else None))
    return found


def bench_times(folder):
    """{bench: (seconds, runs, runs without a time line)} from spec/BENCH/POINT/*.log."""
    totals = defaultdict(lambda: [0.0, 0, 0])
    for bench, _, seconds in run_times(folder):
        entry = totals[bench]
        entry[0] += seconds or 0.0
        entry[1] += 1
        entry[2] += seconds is None
    return {name: tuple(entry) for name, entry in totals.items()}


def longest_run(folder):
    """(bench, point, seconds) of the longest timed run, or None if no run has a time line."""
    timed = [run for run in run_times(folder) if run[2] is not None]
    return max(timed, key=lambda run: run[2]) if timed else None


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
    longest = longest_run(argv[1])
    if longest:
        print(f"Longest run: {longest[0]} at {longest[1]}, {longest[2]:.1f} s")
    else:
        print("Longest run: none, no run has a time line")
    print(f"CPU time of all benches: {sum(entry[0] for entry in times.values()) / 60:.1f} min")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
