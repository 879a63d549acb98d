#!/usr/bin/env python3
"""Model bench: the read model's parameters from block simulations of the extracted core, and its latch-node differential against the column's."""

import math
import os
import re
import resource
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from model import decks, read_model, spice  # noqa: E402
from model import equations as eq  # noqa: E402
from model.netlist import Core, NetlistError  # noqa: E402
from model.parameters import ParameterError, Parameters  # noqa: E402

READS = (0, 1)
CLAMP_SIDE_NODES = ("xsa_xl", "xsa_xr")
DEVICE_KINDS = {"mnl": "nmos", "mnr": "nmos", "mpl": "pmos", "mpr": "pmos"}


class BenchError(RuntimeError):
    pass


def environment():
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_TEMP", "PDK_ROOT")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"{', '.join(missing)} not set; the model bench runs under signoff")
    return {name: os.environ[name] for name in names}


def kit_mismatch():
    """The kit's per-device mismatch constants (delvto in V um, factuo in um)."""
    path = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/models/sg13g2_moslv_mismatch.lib"
    text = path.read_text()
    constants = {}
    for kind in ("nmos", "pmos"):
        for quantity in ("delvto", "factuo"):
            name = f"sg13g2_lv_{kind}_{quantity}_mm"
            match = re.search(rf"\.param\s+{name}\s*=\s*([-+0-9.eE]+)", text)
            if not match:
                raise BenchError(f"{name} not found in {path}")
            constants[kind, quantity] = float(match.group(1))
    return constants


def device_sigmas(core):
    """One kit sigma of threshold and of mobility factor for each latch device, from its drawn area."""
    constants = kit_mismatch()
    sigmas = {}
    for name, fingers in core.latch().items():
        width = sum(finger.size("w") for finger in fingers)
        length = fingers[0].size("l")
        area = width * length * 1e12
        kind = DEVICE_KINDS[name]
        sigmas[f"dvt_{name}"] = constants[kind, "delvto"] / math.sqrt(area)
        sigmas[f"fuo_{name}"] = constants[kind, "factuo"] / math.sqrt(area)
    return sigmas


# Block simulations
def static_read(folder, setting, core):
    names = [f"{quantity}_{value}" for value in READS for quantity in decks.STATIC_NAMES]
    log = spice.run(folder, "static", "\n".join(decks.static(setting, core)) + "\n")
    values = spice.measures(log, names, "static")
    for value in READS:
        stored = values[f"v_store_{value}"]
        if stored > setting.vdd / 2:
            raise BenchError(f"static: the cell read for {value} lost its value ({stored:.3f} V on its 0 node)")
    return values


# latch node's span in a read, below its start level, over which the isolation device's law is fitted
RELEASE_SPAN = (0.1, 0.2)               # of VDD


def static_window(folder, value, window):
    """(time, latch node, clamp-side node, isolation current, clamp current, bitline) of the static deck
    within a window in ns."""
    data = spice.table(Path(folder) / f"static_{value}.txt", columns=10)
    start, stop = (edge * 1e-9 for edge in window)
    inside = (data[:, 0] >= start) & (data[:, 0] <= stop)
    return [data[inside, 0]] + [data[inside, column] for column in (1, 3, 5, 7, 9)]


def release_fall(folder, value):
    """(time, latch node, clamp-side node, isolation current, clamp current) of a release in the static deck."""
    return static_window(folder, value, decks.release_window(value))[:5]


def fall_time(time, signal, level):
    """Time at which a falling signal first reaches level, interpolated; None where it never does after
    its first sample."""
    below = np.nonzero(signal <= level)[0]
    if below.size == 0 or below[0] == 0:
        return None
    i = below[0]
    return time[i - 1] + (signal[i - 1] - level) / (signal[i - 1] - signal[i]) * (time[i] - time[i - 1])


def spill(time, clamp, through, start, stop, points):
    """Charge that the clamp takes from its clamp-side node beyond the isolation device's current from start to stop."""
    grid = np.linspace(start, stop, points)
    return np.trapezoid(np.interp(grid, time, clamp) - np.interp(grid, time, through), grid)


def drain_charge(folder, value, v_from, c_x):
    """The clamp's drain charge against its source level: while the wordline first comes on and the
    bitline falls from v_from (its level at wordline rise in the column) to its static level, the charge
    that the clamp takes from its clamp-side node beyond the isolation device's current and the node's
    own fall, over the bitline's fall."""
    time, _, inner, through, clamp, line = static_window(folder, value, decks.hold_window(value))
    start = fall_time(time, line, v_from)
    if start is None:
        raise BenchError(f"static: the bitline of the read of {value} did not fall through {v_from:.3f} V")
    inner_fall = np.interp(start, time, inner) - inner[-1]
    line_fall = v_from - line[-1]
    if line_fall <= 0:
        raise BenchError(f"static: the bitline of the read of {value} ends above its level at wordline rise")
    return (spill(time, clamp, through, start, time[-1], 2001) - c_x * inner_fall) / line_fall


def isolation_law(folder, value, v_start, vdd):
    """The isolation device's square law and the clamp-side node's capacitance over the latch node's span in a read."""
    time, node, inner, through, clamp = release_fall(folder, value)
    crossings = []
    for span in RELEASE_SPAN:
        level = v_start - span * vdd
        at = fall_time(time, node, level)
        if at is None:
            raise BenchError(f"static: the latch node of the read of {value} did not fall through {level:.3f} V on release")
        crossings.append((at, level))
    points = []
    for at, level in crossings:
        points.append((level, float(np.interp(at, time, inner)), float(np.interp(at, time, through))))
    try:
        v_t, beta = eq.isolation_fit(*points)
    except ValueError as error:
        raise BenchError(f"static: read of {value}: {error}") from None
    (first, _), (last, _) = crossings
    c_x = spill(time, clamp, through, first, last, 401) / (points[0][1] - points[1][1])
    return {"v_t_iso": v_t, "beta_iso": beta, "c_x": c_x}


def column_read(folder, setting, core):
    names = [f"{quantity}_{value}" for value in READS for quantity in decks.COLUMN_NAMES]
    log = spice.run(folder, "column", "\n".join(decks.column(setting, core)) + "\n")
    return spice.measures(log, names, "column")


def first_crossing(time, value, level, start):
    """First time at or after start where |value| reaches level, interpolated."""
    magnitude = np.abs(value)
    index = np.nonzero((time >= start) & (magnitude >= level))[0]
    if index.size == 0:
        return None
    i = index[0]
    if i == 0 or time[i - 1] < start:
        return time[i]
    fraction = (level - magnitude[i - 1]) / (magnitude[i] - magnitude[i - 1])
    return time[i - 1] + fraction * (time[i] - time[i - 1])


def latch_runs(folder, setting, text, core):
    sigmas = device_sigmas(core)
    shifts = [(name, name, (sigma if name.startswith("dvt") else 1 + sigma)) for name, sigma in sigmas.items()]
    shifted = Path(folder) / "core_shifted.spice"
    shifted.write_text(decks.shifted_netlist(text, core))
    log = spice.run(folder, "latch", "\n".join(decks.latch(setting, shifted, core, shifts)) + "\n")
    labels = ["trip", "gain"] + list(sigmas)
    wanted = ["trip"] + [f"{quantity}_{label}" for label in labels for quantity in ("t_sae", "sl", "slb")]
    values = spice.measures(log, wanted, "latch")

    waves = {label: spice.waveform(Path(folder) / f"latch_{label}.txt") for label in labels}
    start = values["t_sae_trip"]
    grid = np.linspace(start, decks.LATCH_STOP * 1e-9, 2001)
    trace = {label: np.interp(grid, *waves[label]) for label in labels}
    growth = trace["gain"] - trace["trip"]

    # regeneration, from the growth of the gain run's extra differential
    initial = abs(growth[0])
    if initial <= 0:
        raise BenchError("latch: the gain run starts with no extra differential")
    early = first_crossing(grid, growth, 4 * initial, start)
    late = first_crossing(grid, growth, 16 * initial, start)
    if early is None or late is None or late <= early:
        raise BenchError("latch: the gain run's differential did not regenerate within the run")
    tau_latch = (late - early) / math.log(4)

    # device sensitivities against the pad differential, at a point well into regeneration
    observe = first_crossing(grid, growth, 0.1 * setting.vdd, start)
    if observe is None:
        raise BenchError("latch: the gain run's differential did not reach 0.1 VDD")
    at = np.searchsorted(grid, observe)
    per_pad = ((values["sl_gain"] - values["slb_gain"]) - (values["sl_trip"] - values["slb_trip"])) / decks.PAD_STEP
    shifts_mv = {}
    for label in sigmas:
        pad_shift = (trace[label][at] - trace["trip"][at]) / growth[at] * decks.PAD_STEP
        shifts_mv[label] = pad_shift * per_pad
    sigma_off = math.sqrt(sum(shift ** 2 for shift in shifts_mv.values()))
    return {
        "tau_latch": tau_latch,
        "sigma_off": sigma_off,
        "latch_offset": values["sl_trip"] - values["slb_trip"],
        "trip_pad": values["trip"],
        "pad_to_latch": per_pad,
        **{f"offset_{label}": shift for label, shift in shifts_mv.items()},
    }


def latch_noise(folder, setting, core):
    log = spice.run(folder, "noise", "\n".join(decks.noise(setting, core)) + "\n")
    values = spice.measures(log, ["v_sl_held", "v_slb_held"], "noise")
    if min(values.values()) < 0.95 * setting.vdd:
        raise BenchError("noise: the precharge does not hold the latch nodes at VDD")
    frequency, density = spice.waveform(Path(folder) / "noise_spectrum.txt")
    return math.sqrt(np.trapezoid(density ** 2, frequency))


# Model against the column
def parameters(folder, static, column, latch, v_n, setting, temp, core):
    records = {}
    for value in READS:
        other = 1 - value
        u_t = eq.thermal_voltage(temp)
        record = {
            "vdd": setting.vdd,
            "temp": temp,
            "i_cell": static[f"i_cell_{value}"],
            "i_tail": column[f"i_tail_{value}"],
            "g_m": static[f"g_m_{value}"],
            # each read takes the latch-node capacitances from the other read, not from its own waveform
            "c_sl": column[f"c_dm_{other}"],
            "c_cm": column[f"c_cm_{other}"],
            "c_bl": column[f"c_bl_{value}"],
            "v_start": column[f"v_start_{value}"],
            "v_other": column[f"v_other_{value}"],
            "v_bl": static[f"v_bl_{value}"],
            "v_dsat": static[f"v_dsat_{value}"],
            "tau_latch": latch["tau_latch"],
            "sigma_off": latch["sigma_off"],
            "v_n": v_n,
            # SL - SLB at the trip: a read of 0 must beat its negative, a read of 1 the offset itself
            "offset": -latch["latch_offset"] if value == 0 else latch["latch_offset"],
        }
        record |= isolation_law(folder, value, record["v_start"], setting.vdd)
        record["c_xx"] = core.coupling(*CLAMP_SIDE_NODES)
        record["c_ds"] = drain_charge(folder, value, column[f"v_bl_wl_{value}"], record["c_x"])
        step = column[f"v_bl_wl_{value}"] - record["v_bl"]
        if record["i_cell"] > record["i_tail"] and step > 0:
            record["n"] = eq.slope_factor(step, u_t, record["i_cell"], record["i_tail"])
        else:
            record["n"] = float("nan")
        records[value] = Parameters.from_mapping(record)
    return records


def compare(records, column):
    cases = []
    for value, p in records.items():
        t_sense = column[f"t_sense_{value}"]
        model = float(read_model.differential(p, t_sense))
        measured = column[f"dv_column_{value}"]
        if measured <= 0:
            raise BenchError(f"column: the read of {value} left no latch-node differential ({measured:g} V)")
        cases.append({"read": value, "t_sense": t_sense, "model": model, "column": measured,
                      "free": float(read_model.free_differential(p, t_sense)),
                      "error": eq.error_pct(model, measured), "p": p})
    return cases


def report(records, cases, latch):
    lines = []
    for value, p in records.items():
        for name in Parameters.names():
            if name not in Parameters.SHARED:
                lines.append(f"{name}_{value} = {getattr(p, name):.6g}")
        lines.append(f"t0_{value} = {read_model.dead_time(p):.6g}")
        lines.append(f"tau_c_{value} = {read_model.clamp_time_constant(p):.6g}")
    p = records[0]
    lines += [f"vdd = {p.vdd:.6g}", f"temp = {p.temp:.6g}", f"tau_latch = {p.tau_latch:.6g}",
              f"sigma_off = {p.sigma_off:.6g}", f"v_n = {p.v_n:.6g}"]
    for name in ("latch_offset", "trip_pad", "pad_to_latch") + tuple(key for key in latch if key.startswith("offset_")):
        lines.append(f"{name} = {latch[name]:.6g}")
    for case in cases:
        value, p = case["read"], case["p"]
        lines += [
            f"t_sense_{value} = {case['t_sense']:.6g}",
            f"dv_column_{value}_mv = {1000 * case['column']:.4f}",
            f"dv_model_{value}_mv = {1000 * case['model']:.4f}",
            f"dv_free_{value}_mv = {1000 * case['free']:.4f}",
            f"dv_error_{value}_pct = {case['error']:.4f}",
            f"p_error_{value} = {float(read_model.error_probability(p, case['t_sense'])):.6g}",
            f"t_resolve_{value} = {float(read_model.resolve_time(p, case['t_sense'])):.6g}",
        ]
    worst = eq.worst(cases, key=lambda case: case["error"])
    lines.append(f"dv_error_read = {worst['read']}")
    lines.append(f"dv_error_pct = {worst['error']:.4f}")
    return lines


def main():
    try:
        env = environment()
        folder = Path(env["SIGNOFF_DIR"])
        setting = decks.Setting(Path(env["SIGNOFF_HEADER"]), Path(env["SIGNOFF_NETLIST"]), float(env["SIGNOFF_VDD"]))
        temp = float(env["SIGNOFF_TEMP"])
        text = setting.netlist.read_text()
        core = Core(text)
        if not (decks.ROOT / "build/sequencer/sequencer.sp").is_file():
            raise BenchError("build/sequencer/sequencer.sp is missing; run make sequencer")

        static = static_read(folder, setting, core)
        column = column_read(folder, setting, core)
        latch = latch_runs(folder, setting, text, core)
        v_n = latch_noise(folder, setting, core)
        records = parameters(folder, static, column, latch, v_n, setting, temp, core)
        cases = compare(records, column)
        lines = report(records, cases, latch)
    except (BenchError, NetlistError, ParameterError, spice.SimulationError, OSError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        return 1
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    lines.append(f"ngspice_cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
