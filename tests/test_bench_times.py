import os
import subprocess
import sys
from pathlib import Path

import pytest

from bench_times import bench_times, longest_run, main, phase_walls, run_times

SCRIPT = Path(__file__).resolve().parents[1] / "scripts" / "bench_times.py"

FOOTER = "\nTotal DRAM available = 24103.805 MB.\nMaximum ngspice program size =   81.820 MB.\n"


def ngspice_log(*seconds):
    """Log text of a run that printed one elapsed-time line per simulation."""
    text = "  Measurements for Transient Analysis\n\nerrors              =  0.00000e+00\n"
    for value in seconds:
        # the analysis time must not be counted as well
        text += f"\nTotal analysis time (seconds) = {value * 0.9:.4f}\n\nTotal elapsed time (seconds) = {value} \n"
    return text + FOOTER


@pytest.fixture
def folder(tmp_path):
    spec = tmp_path / "spec"
    logs = {
        "read/tt_1v20_27C/run.log": ngspice_log(12.5),
        "read/ss_1v08_m40C/run.log": ngspice_log(30.25),
        "model/tt_1v20_27C/command.log": ngspice_log(4.0, 6.5),
        "model/ss_1v08_m40C/command.log": "Error: no such vector sl\n" + FOOTER,
        # neither the command line nor another log counts
        "read/tt_1v20_27C/run.log.cmd": "Total elapsed time (seconds) = 100 \n",
        "read/tt_1v20_27C/trace.log": ngspice_log(200.0),
    }
    for name, text in logs.items():
        (spec / name).parent.mkdir(parents=True, exist_ok=True)
        (spec / name).write_text(text)
    return tmp_path


def test_sums_and_counts(folder):
    times = bench_times(folder)
    assert set(times) == {"read", "model"}
    seconds, runs, missing = times["read"]
    assert seconds == pytest.approx(42.75) and (runs, missing) == (2, 0)
    seconds, runs, missing = times["model"]
    assert seconds == pytest.approx(10.5) and (runs, missing) == (2, 1)


def test_garbled_time_line_counts_as_missing(tmp_path):
    log = tmp_path / "spec" / "read" / "tt_1v20_27C" / "run.log"
    log.parent.mkdir(parents=True)
    log.write_text("Total elapsed time (seconds) = n/a \n")
    assert bench_times(tmp_path) == {"read": (0.0, 1, 1)}


def test_table(folder, capsys):
    assert main(["bench_times.py", str(folder)]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[0] == "| Phase | Bench | Runs | ngspice seconds | Runs without a time line |"
    assert "| spec | model | 2 | 10.5 | 1 |" in lines
    assert "| spec | read | 2 | 42.8 | 0 |" in lines
    assert "CPU time of the spec benches: 0.9 min" in lines
    assert "CPU time of the fault benches: 0.0 min" in lines
    assert "CPU time of all benches: 0.9 min" in lines
    assert not any(line.startswith("| faults") for line in lines)
    assert not any(line.startswith("Wall time of the faults") for line in lines)


# Fault runs
@pytest.fixture
def faulted(folder):
    logs = {
        "narrow_latch_pair/spec/latch/tt_1v20_27C/run.log": ngspice_log(3.5),
        "narrow_latch_pair/spec/read/ss_1v08_m40C/run.log": ngspice_log(50.0),
        "write_strobe_in_test/spec/logic/nominal/command.log": ngspice_log(20.0, 4.0),
        "write_strobe_in_test/spec/logic/nominal/trace.log": ngspice_log(300.0),
        # a build log of the faulted tree is no bench run
        "narrow_latch_pair/build/run.log": ngspice_log(700.0),
    }
    for name, text in logs.items():
        log = folder / "faults" / name
        log.parent.mkdir(parents=True, exist_ok=True)
        log.write_text(text)
    return folder


def test_fault_runs_counted_apart(faulted):
    assert bench_times(faulted, "spec") == {"read": (pytest.approx(42.75), 2, 0), "model": (pytest.approx(10.5), 2, 1)}
    assert bench_times(faulted, "faults/narrow_latch_pair") == {"latch": (3.5, 1, 0), "read": (50.0, 1, 0)}
    assert bench_times(faulted, "faults/write_strobe_in_test") == {"logic": (24.0, 1, 0)}
    # without a phase every run counts
    assert bench_times(faulted)["read"] == (pytest.approx(92.75), 3, 0)
    phases = {(phase, bench) for phase, bench, _, _ in run_times(faulted)}
    assert phases == {("spec", "read"), ("spec", "model"), ("faults/narrow_latch_pair", "latch"),
                      ("faults/narrow_latch_pair", "read"), ("faults/write_strobe_in_test", "logic")}


def test_fault_table(faulted, capsys):
    assert main(["bench_times.py", str(faulted)]) == 0
    lines = capsys.readouterr().out.splitlines()
    rows = [line for line in lines[2:] if line.startswith("|")]
    assert rows == [
        "| spec | model | 2 | 10.5 | 1 |",
        "| spec | read | 2 | 42.8 | 0 |",
        "| faults/narrow_latch_pair | latch | 1 | 3.5 | 0 |",
        "| faults/narrow_latch_pair | read | 1 | 50.0 | 0 |",
        "| faults/write_strobe_in_test | logic | 1 | 24.0 | 0 |",
    ]
    assert "Longest run: read at ss_1v08_m40C (faults/narrow_latch_pair), 50.0 s" in lines
    # 53.25 s of spec runs and 77.5 s of fault runs
    assert "CPU time of the spec benches: 0.9 min" in lines
    assert "CPU time of the fault benches: 1.3 min" in lines
    assert "CPU time of all benches: 2.2 min" in lines


# Phase wall times
START = 1_700_000_000


def stamp(root, times):
    """Set each file's modification time, in seconds after START."""
    for name, seconds in times.items():
        path = root / name
        path.parent.mkdir(parents=True, exist_ok=True)
        if not path.exists():
            path.write_text("* deck\n")
        os.utime(path, (START + seconds, START + seconds))


@pytest.fixture
def timed(faulted):
    stamp(faulted, {
        "spec/read/tt_1v20_27C/deck.sp": 100, "spec/read/tt_1v20_27C/run.log.cmd": 100,
        "spec/read/tt_1v20_27C/trace.log": 150, "spec/read/tt_1v20_27C/run.log": 160,
        "spec/read/ss_1v08_m40C/deck.sp": 120, "spec/read/ss_1v08_m40C/run.log": 400,
        "spec/model/tt_1v20_27C/command.log": 130, "spec/model/ss_1v08_m40C/command.log": 300,
        "faults/narrow_latch_pair/spec/latch/tt_1v20_27C/deck.sp": 1000,
        "faults/narrow_latch_pair/spec/latch/tt_1v20_27C/run.log": 1010,
        "faults/narrow_latch_pair/spec/read/ss_1v08_m40C/deck.sp": 1005,
        "faults/narrow_latch_pair/spec/read/ss_1v08_m40C/run.log": 1400,
        "faults/write_strobe_in_test/spec/logic/nominal/trace.log": 990,
        "faults/write_strobe_in_test/spec/logic/nominal/command.log": 1200,
        # neither the build nor a file outside the run folders bears on the phases
        "faults/narrow_latch_pair/build/run.log": 5000,
        "faults/narrow_latch_pair/patch.log": 10,
    })
    return faulted


def test_phase_walls(timed):
    # the faults run beside each other, so their phase spans the earliest start to the latest end
    assert phase_walls(timed) == {"spec": pytest.approx(300.0), "faults": pytest.approx(410.0)}


def test_phase_walls_printed(timed, capsys):
    assert main(["bench_times.py", str(timed)]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[-2:] == ["Wall time of the spec phase: 300 s", "Wall time of the faults phase: 410 s"]


def test_longest_run(folder):
    assert longest_run(folder) == ("spec", "read", "ss_1v08_m40C", pytest.approx(30.25))


def write_runs(root, runs, name="run.log"):
    for (bench, point), seconds in runs.items():
        log = root / "spec" / bench / point / name
        log.parent.mkdir(parents=True, exist_ok=True)
        log.write_text(ngspice_log(*seconds))


@pytest.mark.parametrize("runs, longest", [
    ({("pattern", "ff_1v32_125C"): [840.0], ("pattern", "ss_1v08_m40C"): [420.0], ("read", "tt_1v20_27C"): [360.0]},
     ("spec", "pattern", "ff_1v32_125C", 840.0)),
    ({("pattern", "ff_1v32_125C"): [420.0], ("pattern", "ss_1v08_m40C"): [360.0], ("read", "tt_1v20_27C"): [840.0]},
     ("spec", "read", "tt_1v20_27C", 840.0)),
    # a command run's simulations add up, so 300 + 300 beats a single 500
    ({("model", "tt_1v20_27C"): [300.0, 300.0], ("read", "tt_1v20_27C"): [500.0]}, ("spec", "model", "tt_1v20_27C", 600.0)),
])
def test_longest_run_either_order(tmp_path, runs, longest):
    write_runs(tmp_path, runs)
    assert longest_run(tmp_path) == longest


def test_longest_run_printed(folder, capsys):
    assert main(["bench_times.py", str(folder)]) == 0
    assert "Longest run: read at ss_1v08_m40C (spec), 30.2 s" in capsys.readouterr().out.splitlines()


def test_longest_run_without_time_lines(tmp_path, capsys):
    log = tmp_path / "spec" / "offset" / "tt_1v20_27C_sample_1" / "run.log"
    log.parent.mkdir(parents=True)
    log.write_text("Total elapsed time (seconds) = n/a \n" + FOOTER)
    assert longest_run(tmp_path) is None
    assert main(["bench_times.py", str(tmp_path)]) == 0
    assert "Longest run: none, no run has a time line" in capsys.readouterr().out.splitlines()


def test_command_line(folder):
    result = subprocess.run([sys.executable, str(SCRIPT), str(folder)], capture_output=True, text=True)
    assert result.returncode == 0
    assert "| read | 2 | 42.8 | 0 |" in result.stdout


def test_empty_folder_fails(tmp_path):
    (tmp_path / "spec").mkdir()
    result = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path)], capture_output=True, text=True)
    assert result.returncode != 0
    assert "no bench logs" in result.stderr
    assert "|" not in result.stdout


def test_folder_without_spec_logs_fails(faulted):
    for log in (faulted / "spec").rglob("*"):
        if log.is_file():
            log.unlink()
    assert not bench_times(faulted, "spec")
    result = subprocess.run([sys.executable, str(SCRIPT), str(faulted)], capture_output=True, text=True)
    assert result.returncode != 0
    assert "no bench logs" in result.stderr


def test_missing_folder_fails(tmp_path):
    assert main(["bench_times.py", str(tmp_path / "nowhere")]) != 0


def test_usage():
    result = subprocess.run([sys.executable, str(SCRIPT)], capture_output=True, text=True)
    assert result.returncode != 0
    assert "usage" in result.stderr
