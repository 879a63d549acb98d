"""Measures and errors read from the log of an ngspice batch run."""

import math
import re


class SimulationError(RuntimeError):
    pass


def check_run(returncode, log, deck_name):
    """Raise unless ngspice exited cleanly and printed no error other than a failed measure."""
    if returncode != 0 or re.search(r"^\s*error(?!: measure)", log, re.IGNORECASE | re.MULTILINE):
        raise SimulationError(f"ngspice failed on {deck_name}:\n{log[-2000:]}")


def measure_failed(log, name):
    """True where ngspice reported the measure as failed, as `.meas` in the deck or `meas` in a control block."""
    return re.search(rf"^\s*\.?meas\s+\w+\s+{name}\s.*failed!", log, re.IGNORECASE | re.MULTILINE) is not None


def read_measures(log, names, deck_name, optional=()):
    """{name: value} of the `name = value` lines of a log.

    A measure in optional may have failed in ngspice and is then None. Any other measure that is
    missing, a value that is not a number and an optional measure that neither printed nor failed
    all raise. A name printed more than once (a measure that a control block prints again) takes its last value.
    """
    values = {}
    for name in names:
        found = re.findall(rf"^\s*{name}\s*=\s*(\S+)", log, re.IGNORECASE | re.MULTILINE)
        if found:
            try:
                value = float(found[-1])
            except ValueError:
                value = math.nan
            if not math.isfinite(value):
                raise SimulationError(f"measure {name} in {deck_name} is not a number: {found[-1]}")
            values[name] = value
        elif name in optional and measure_failed(log, name):
            values[name] = None
        else:
            raise SimulationError(f"measure {name} is missing from {deck_name}")
    return values
