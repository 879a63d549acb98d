#!/usr/bin/env python3
"""Sum ngspice's own elapsed time over every run of each bench in a sign-off folder, spec and faults."""

import re
import sys
from collections import defaultdict
from pathlib import Path

TIME = re.compile(r"^Total elapsed time \(seconds\) = +([0-9.]+)", re.M)
LOGS = ("run.log", "command.log")


def phase_of(folder, log):
    """'spec' for a run of the specification, 'faults/NAME' for a run under a planted fault."""
    parts = log.relative_to(folder).parts
    return "spec" if parts[0] == "spec" else "/".join(parts[:2])


def run_logs(folder):
    """Every run's log, spec/BENCH/POINT/run.log and the same below each fault's folder."""
    folder = Path(folder)
    found = [log for log in folder.glob("spec/*/*/*.log") if log.name in LOGS]
    found += [log for log in folder.glob("faults/**/spec/*/*/*.log") if log.name in LOGS]
    return sorted(found)


def run_times(folder):
    """[(phase, bench, point, seconds or None)] for each run, None where no time line was found."""
    found = []
    for log in run_logs(folder):
        seconds = [float(value) for value in TIME.findall(log.read_text(errors="replace"))]
        found.append((phase_of(Path(folder), log), log.parent.parent.name, log.parent.name, sum(seconds) if seconds else None))
    return found


def bench_times(folder, phase=None):
    """{bench: (seconds, runs, runs without a time line)}, over one phase or over all."""
    totals = defaultdict(lambda: [0.0, 0, 0])
    for run_phase, bench, _, seconds in run_times(folder):
        if phase is not None and run_phase != phase:
            continue
        entry = totals[bench]
        entry[0] += seconds or 0.0
        entry[1] += 1
        entry[2] += seconds is None
    return {name: tuple(entry) for name, entry in totals.items()}


def phase_walls(folder):
    """{phase: seconds from its first run's deck being written to its last log being closed}.

    Faults run beside each other, so their phase is taken as one, from the first fault run's
    start to the last one's end.
    """
    spans = {}
    for log in run_logs(folder):
        phase = "spec" if phase_of(Path(folder), log) == "spec" else "faults"
        files = [path.stat().st_mtime for path in log.parent.iterdir() if path.is_file()]
        start, end = min(files), log.stat().st_mtime
        first, last = spans.get(phase, (start, end))
        spans[phase] = (min(first, start), max(last, end))
    return {phase: end - start for phase, (start, end) in spans.items()}


def longest_run(folder):
    """(phase, bench, point, seconds) of the longest timed run, or None if no run has a time line."""
    timed = [run for run in run_times(folder) if run[3] is not None]
    return max(timed, key=lambda run: run[3]) if timed else None


def main(argv):
    if len(argv) != 2:
        print("usage: bench_times.py SIGNOFF_FOLDER", file=sys.stderr)
        return 2
    runs = run_times(argv[1])
    if not any(run[0] == "spec" for run in runs):
        print(f"error: no bench logs under {argv[1]}/spec", file=sys.stderr)
        return 1
    phases = sorted({run[0] for run in runs}, key=lambda name: (name != "spec", name))
    print("| Phase | Bench | Runs | ngspice seconds | Runs without a time line |")
    print("|---|---|---|---|---|")
    totals = defaultdict(float)
    for phase in phases:
        for name, (seconds, count, missing) in sorted(bench_times(argv[1], phase).items()):
            print(f"| {phase} | {name} | {count} | {seconds:.1f} | {missing} |")
            totals["spec" if phase == "spec" else "faults"] += seconds
    longest = longest_run(argv[1])
    if longest:
        print(f"Longest run: {longest[1]} at {longest[2]} ({longest[0]}), {longest[3]:.1f} s")
    else:
        print("Longest run: none, no run has a time line")
    print(f"CPU time of the spec benches: {totals['spec'] / 60:.1f} min")
    print(f"CPU time of the fault benches: {totals['faults'] / 60:.1f} min")
    print(f"CPU time of all benches: {sum(totals.values()) / 60:.1f} min")
    for phase, seconds in sorted(phase_walls(argv[1]).items(), key=lambda item: item[0] != "spec"):
        print(f"Wall time of the {phase} phase: {seconds:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
