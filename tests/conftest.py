import re
import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))

MEASURE = re.compile(r"^(\w+)\s*=\s*(\S+)", re.M)


def parse_measures(log):
    """{name: value} from the `name = value` lines of an ngspice log, None where a measure failed."""
    values = {}
    for name, text in MEASURE.findall(log):
        try:
            values[name.lower()] = float(text)
        except ValueError:
            values[name.lower()] = None
    return values


class Measures(dict):
    """{name: value} of one run, None where ngspice printed the measure as failed.

    A measure that failed outright prints no value line, so its name is missing.
    """

    def __init__(self, log):
        super().__init__(parse_measures(log))
        self.log = log
        self.errors = [line for line in log.splitlines() if line.startswith("Error")]


@pytest.fixture(scope="session")
def ngspice(tmp_path_factory):
    """Run a deck in batch mode on one thread and return its measures, once per distinct deck."""
    results = {}

    def run(text):
        if text not in results:
            folder = tmp_path_factory.mktemp("ngspice")
            (folder / ".spiceinit").write_text("set num_threads=1\n")
            (folder / "deck.sp").write_text(text)
            result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True,
                                    text=True)
            log = result.stdout + result.stderr
            (folder / "deck.log").write_text(log)
            assert result.returncode == 0, f"ngspice failed in {folder}:\n{log[-2000:]}"
            assert "No. of Data Rows" in log, f"no simulation ran in {folder}:\n{log[-2000:]}"
            results[text] = Measures(log)
        return results[text]

    return run
