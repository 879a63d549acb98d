"""Running ngspice and reading what it printed."""

import math
import re
import subprocess
from pathlib import Path

import numpy as np

VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)", re.M)


class SimulationError(RuntimeError):
    pass


def measures(log, wanted, deck="deck"):
    """{name: value} of the wanted names from an ngspice log; a missing or garbled one is an error."""
    found = {}
    for name, text in VALUE.findall(log):
        found[name.lower()] = text
    values = {}
    for name in wanted:
        if name.lower() not in found:
            raise SimulationError(f"{deck}: measure {name} is missing from the ngspice output")
        text = found[name.lower()]
        try:
            value = float(text)
        except ValueError:
            raise SimulationError(f"{deck}: measure {name} is not a number: {text!r}") from None
        if not math.isfinite(value):
            raise SimulationError(f"{deck}: measure {name} is not finite: {text!r}")
        values[name] = value
    return values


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


def waveform(path):
    """(time, value) of a two-column wrdata file."""
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"waveform {path.name} was not written")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise SimulationError(f"waveform {path.name} cannot be read: {error}") from None
    if data.shape[0] < 2 or data.shape[1] < 2 or not np.all(np.isfinite(data)):
        raise SimulationError(f"waveform {path.name} is empty or garbled")
    return data[:, 0], data[:, 1]
