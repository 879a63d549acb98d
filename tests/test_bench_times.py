import subprocess
import sys
from pathlib import Path

import pytest

from bench_times import bench_times, longest_run, main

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
    assert "| model | 2 | 10.5 | 1 |" in lines
    assert "| read | 2 | 42.8 | 0 |" in lines
    assert lines[-1] == "CPU time of all benches: 0.9 min"


def test_longest_run(folder):
    assert longest_run(folder) == ("read", "ss_1v08_m40C", pytest.approx(30.25))


def write_runs(root, runs):
    for (bench, point), seconds in runs.items():
        log = root / "spec" / bench / point / "run.log"
        log.parent.mkdir(parents=True, exist_ok=True)
        log.write_text(ngspice_log(*seconds))


@pytest.mark.parametrize("runs, longest", [
    ({("pattern", "ff_1v32_125C"): [840.0], ("pattern", "ss_1v08_m40C"): [420.0], ("read", "tt_1v20_27C"): [360.0]},
     ("pattern", "ff_1v32_125C", 840.0)),
    ({("pattern", "ff_1v32_125C"): [420.0], ("pattern", "ss_1v08_m40C"): [360.0], ("read", "tt_1v20_27C"): [840.0]},
     ("read", "tt_1v20_27C", 840.0)),
    # a command run's simulations add up, so 300 + 300 beats a single 500
    ({("model", "tt_1v20_27C"): [300.0, 300.0], ("read", "tt_1v20_27C"): [500.0]}, ("model", "tt_1v20_27C", 600.0)),
])
def test_longest_run_either_order(tmp_path, runs, longest):
    write_runs(tmp_path, runs)
    assert longest_run(tmp_path) == longest


def test_longest_run_printed(folder, capsys):
    assert main(["bench_times.py", str(folder)]) == 0
    assert "Longest run: read at ss_1v08_m40C, 30.2 s" in capsys.readouterr().out.splitlines()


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


def test_missing_folder_fails(tmp_path):
    assert main(["bench_times.py", str(tmp_path / "nowhere")]) != 0


def test_usage():
    result = subprocess.run([sys.executable, str(SCRIPT)], capture_output=True, text=True)
    assert result.returncode != 0
    assert "usage" in result.stderr
