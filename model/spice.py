"""Running ngspice and reading what it printed."""

import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
from spice_log import SimulationError, read_measures  # noqa: E402,F401  (the sweeps' own log reader)


def measures(log, wanted, deck="deck"):
    """{name: value} of the wanted names from an ngspice log; a missing or garbled one is an error."""
    return read_measures(log, wanted, deck)


def run(folder, name, text):
    """Write and run one deck in batch mode (one thread, from the sign-off's .spiceinit); return its log."""
    folder = Path(folder)
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    if result.returncode != 0:
        raise SimulationError(f"{name}: ngspice exited with {result.returncode}, see {folder / name}.log")
    errors = [line for line in log.splitlines() if line.lstrip().lower().startswith("error")]
    if errors:
        raise SimulationError(f"{name}: {errors[0].strip()} (see {folder / name}.log)")
    return log


def table(path, columns=None):
    """The numbers of a wrdata file, at least two rows, every column finite (and as many as given)."""
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"waveform {path.name} was not written")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise SimulationError(f"waveform {path.name} cannot be read: {error}") from None
    wrong_width = data.shape[1] < 2 if columns is None else data.shape[1] != columns
    if data.shape[0] < 2 or wrong_width or not np.all(np.isfinite(data)):
        raise SimulationError(f"waveform {path.name} is empty or garbled")
    return data


def waveform(path):
    """(time, value) of a two-column wrdata file."""
    data = table(path)
    return data[:, 0], data[:, 1]
