import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from model import bench, read_model, spice  # noqa: E402
from model import equations as eq  # noqa: E402
from model.netlist import Core, NetlistError, spice_number  # noqa: E402
from model.parameters import ParameterError, Parameters  # noqa: E402

GOOD = {
    "vdd": 1.2, "temp": 27.0, "i_cell": 10e-6, "i_tail": 1e-6, "n": 1.5, "g_m": 100e-6,
    "c_sl": 20e-15, "c_cm": 12e-15, "c_bl": 20e-15, "c_x": 4e-15, "c_xx": 1e-15, "c_ds": 3e-15, "v_t_iso": 0.5, "beta_iso": 1e-3, "v_start": 1.1, "v_other": 1.1,
    "v_bl": 0.4, "v_dsat": 0.2, "tau_latch": 0.1e-9,
    "sigma_off": 3e-3, "v_n": 4e-3, "offset": 0.0,
}


# Equations, each against a hand calculation
def test_thermal_voltage():
    assert eq.thermal_voltage(27) == pytest.approx(1.380649e-23 * 300.15 / 1.602176634e-19)
    assert eq.thermal_voltage(27) == pytest.approx(0.025865, abs=1e-6)


def test_dead_time():
    # 20 fF * 1.5 * 25 mV * ln(10) / 10 uA
    assert eq.dead_time(20e-15, 1.5, 0.025, 10e-6, 1e-6) == pytest.approx(1.72694e-10, rel=1e-5)


def test_clamp_time_constant():
    assert eq.clamp_time_constant(20e-15, 100e-6) == pytest.approx(2e-10)


def test_clamp_charges():
    # read: 1 uA * 0.5 ns + 9 uA * (0.4 ns - 0.2 ns * (1 - exp(-2))) = 2.543604 fC;
    # other: 1 uA * 0.2 ns * (1 - exp(-2.5)) = 0.183583 fC
    read, other = eq.clamp_charges(0.5e-9, 10e-6, 1e-6, 0.1e-9, 0.2e-9)
    assert read == pytest.approx(2.543604e-15, rel=1e-6)
    assert other == pytest.approx(0.183583e-15, rel=1e-5)


def test_clamp_currents_are_the_charges_slopes():
    times = np.linspace(0.0, 1e-9, 2001)
    read, other = eq.clamp_currents(times, 10e-6, 1e-6, 0.1e-9, 0.2e-9)
    charged = eq.clamp_charges(1e-9, 10e-6, 1e-6, 0.1e-9, 0.2e-9)
    assert np.trapezoid(read, times) == pytest.approx(charged[0], rel=1e-5)
    assert np.trapezoid(other, times) == pytest.approx(charged[1], rel=1e-5)
    # the read clamp holds I_tail through the dead time, the other side falls from the wordline's rise
    assert read[100] == pytest.approx(1e-6) and other[100] == pytest.approx(1e-6 * math.exp(-0.25))


def test_latch_differential():
    # (2.543604 fC - 0.183583 fC) / 20 fF
    assert eq.latch_differential(0.5e-9, 10e-6, 1e-6, 20e-15, 0.1e-9, 0.2e-9, 1.0) == pytest.approx(0.1180010, rel=1e-6)


def test_latch_differential_starts_at_zero():
    assert eq.latch_differential(0.0, 10e-6, 1e-6, 20e-15, 0.1e-9, 0.2e-9, 1.0) == 0


def test_latch_differential_clips():
    assert eq.latch_differential(0.5e-9, 10e-6, 1e-6, 20e-15, 0.1e-9, 0.2e-9, 0.05) == pytest.approx(0.05)


def test_clip_level():
    assert eq.clip_level(1.2, 0.4, 0.2) == pytest.approx(0.6)


def test_error_probability():
    # 10 mV over a 5 mV sigma (3 mV and 4 mV together) is 2 sigma
    assert eq.error_probability(0.01, 3e-3, 4e-3) == pytest.approx(0.0227501, rel=1e-5)
    assert eq.error_probability(0.01, 3e-3, 4e-3, offset=0.005) == pytest.approx(0.158655, rel=1e-5)


def test_resolve_time():
    assert eq.resolve_time(0.1e-9, 1.2, 0.06) == pytest.approx(0.1e-9 * math.log(10))


def test_slope_factor():
    assert eq.slope_factor(0.1, 0.025, 10e-6, 1e-6) == pytest.approx(0.1 / (0.025 * math.log(10)))


def test_error_pct():
    assert eq.error_pct(110.0, 100.0) == pytest.approx(10.0)
    assert eq.error_pct(90.0, 100.0) == pytest.approx(10.0)


def test_isolation_current():
    # 1 mA/V^2 / 2 * (0.3^2 - 0.1^2) in triode, 0.3^2 once the clamp-side end is below threshold
    assert eq.isolation_current(0.8, 0.6, 0.5, 1e-3) == pytest.approx(40e-6)
    assert eq.isolation_current(0.8, 0.4, 0.5, 1e-3) == pytest.approx(45e-6)
    assert eq.isolation_current(0.45, 0.3, 0.5, 1e-3) == 0


def test_isolation_fit():
    # both points on the law of 0.5 V and 1 mA/V^2: 40 uA in triode, 20 uA saturated
    v_t, beta = eq.isolation_fit((0.8, 0.6, 40e-6), (0.7, 0.3, 20e-6))
    assert v_t == pytest.approx(0.5, abs=1e-6)
    assert beta == pytest.approx(1e-3, rel=1e-5)


def test_isolation_fit_in_triode():
    # 0.5e-3 * (0.4^2 - 0.35^2) = 18.75 uA and 0.5e-3 * (0.3^2 - 0.2^2) = 25 uA, both in triode
    v_t, beta = eq.isolation_fit((0.9, 0.85, 18.75e-6), (0.8, 0.7, 25e-6))
    assert v_t == pytest.approx(0.5, abs=1e-6)
    assert beta == pytest.approx(1e-3, rel=1e-5)


def test_isolation_fit_needs_two_levels():
    with pytest.raises(ValueError, match="square law"):
        eq.isolation_fit((0.7, 0.6, 20e-6), (0.8, 0.3, 40e-6))


def test_pair_step():
    # 3 fC and 1 fC: the common mode moves 4 fC / (2 * 10 fF) = 0.2 V, the difference 2 fC / 20 fF = 0.1 V
    assert eq.pair_step(np.array([3e-15, 1e-15]), 10e-15, 20e-15) == pytest.approx([0.25, 0.15])
    # equal capacitances: each node on its own charge
    assert eq.pair_step(np.array([3e-15, 1e-15]), 20e-15, 20e-15) == pytest.approx([0.15, 0.05])


# isolated_differential(t, i_cell, i_tail, c_sl, c_cm, c_x, c_xx, c_ds, c_bl, t0, tau_c, v_start, v_other, v_t, beta, clip)
def test_isolated_differential_saturated():
    # A 1 mA clamp empties the 1 fF clamp-side node within a picosecond, so the isolation device is
    # saturated and the latch node follows C dV/dt = -beta / 2 (V - V_t)^2. Its overdrive falls from
    # 0.5 V to 0.5 / (1 + 1 mA/V^2 * 0.5 V * 0.4 ns / 40 fF) = 0.5 / 6 V, a drop of 0.41667 V.
    dv = eq.isolated_differential(0.4e-9, 1e-3, 1e-9, 20e-15, 20e-15, 1e-15, 0.0, 0.0, 20e-15, 0.0, 1e-15,
                                  1.0, 1.0, 0.5, 1e-3, 1.0)
    assert dv == pytest.approx(0.5 - 0.5 / 6, rel=2e-3)


def test_isolated_differential_with_a_stiff_isolation_device():
    # With a stiff isolation device and a clamp-side node of 1% of C_SL the latch node takes the
    # whole ramp, shared with C_X: latch_differential times 20 / 20.2 within the node's short lag.
    free = eq.latch_differential(0.6e-9, 10e-6, 1e-6, 20e-15, 0.1e-9, 0.2e-9, 1.0)
    dv = eq.isolated_differential(0.6e-9, 10e-6, 1e-6, 20e-15, 20e-15, 0.2e-15, 0.0, 0.0, 20e-15, 0.1e-9, 0.2e-9,
                                  1.1, 1.1, 0.3, 5e-3, 1.0)
    assert dv == pytest.approx(free * 20 / 20.2, rel=5e-3)


def test_isolated_nodes_fall_in_common_mode_on_their_own_capacitance():
    # Stiff isolation device, clamp-side nodes of 0.2 fF: the pair's mean falls by the two clamps'
    # charge over twice C_cm (10 fF) and its difference by their difference over C_SL (20 fF).
    read, other = eq.clamp_charges(0.6e-9, 10e-6, 1e-6, 0.1e-9, 0.2e-9)
    levels = eq.isolated_nodes(0.6e-9, 10e-6, 1e-6, 20e-15, 10e-15, 0.2e-15, 0.0, 0.0, 20e-15, 0.1e-9, 0.2e-9,
                               1.1, 1.1, 0.3, 5e-3)
    mean_fall = (read + other) / (2 * 10.2e-15)
    half = (read - other) / (2 * 20.2e-15)
    assert levels == pytest.approx([1.1 - mean_fall - half, 1.1 - mean_fall + half], abs=2e-3)


def test_isolated_differential_with_the_clamp_drain_charge():
    # Stiff isolation device: each latch node also gives up C_DS times its bitline's move, the read
    # bitline moving by (Q_read - I_cell t) / C_BL and the other by Q_other / C_BL, so
    # dV = ((Q_read - Q_other)(1 + C_DS / C_BL) - C_DS I_cell t / C_BL) / (C_SL + C_X).
    read, other = eq.clamp_charges(0.6e-9, 10e-6, 1e-6, 0.1e-9, 0.2e-9)
    expected = ((read - other) * (1 + 4 / 20) - 4e-15 * 10e-6 * 0.6e-9 / 20e-15) / 20.2e-15
    dv = eq.isolated_differential(0.6e-9, 10e-6, 1e-6, 20e-15, 20e-15, 0.2e-15, 0.0, 4e-15, 20e-15, 0.1e-9, 0.2e-9,
                                  1.1, 1.1, 0.3, 5e-3, 1.0)
    assert dv == pytest.approx(expected, rel=5e-3)


def test_isolated_differential_with_coupled_clamp_side_nodes():
    # As the read side's node X falls, the coupling pulls the other node X down with it, and the other
    # isolation device refills that node from its latch node, so the differential is smaller.
    args = (10e-6, 1e-6, 20e-15, 20e-15, 4e-15)
    rest = (0.0, 20e-15, 0.1e-9, 0.2e-9, 1.1, 1.1, 0.5, 1e-3, 1.0)
    alone = eq.isolated_differential(0.6e-9, *args, 0.0, *rest)
    coupled = eq.isolated_differential(0.6e-9, *args, 1e-15, *rest)
    assert 0 < coupled < alone


def test_isolated_differential_clips_and_starts_at_zero():
    args = (10e-6, 1e-6, 20e-15, 12e-15, 4e-15, 1e-15, 3e-15, 20e-15, 0.1e-9, 0.2e-9, 1.1, 1.1, 0.5, 1e-3)
    assert eq.isolated_differential(0.0, *args, 1.0) == 0
    assert eq.isolated_differential(2e-9, *args, 0.05) == pytest.approx(0.05)
    times = np.array([0.3e-9, 0.6e-9])
    assert eq.isolated_differential(times, *args, 1.0)[0] == pytest.approx(eq.isolated_differential(0.3e-9, *args, 1.0), rel=1e-3)


def test_isolated_differential_starts_from_the_latch_nodes_own_levels():
    # the other node 2 mV below the read one at the wordline's rise: -2 mV at t = 0, and with a stiff
    # isolation device and nodes X of 0.2 fF that start carries on on top of the ramp
    args = (10e-6, 1e-6, 20e-15, 20e-15, 0.2e-15, 0.0, 0.0, 20e-15, 0.1e-9, 0.2e-9, 1.1)
    assert eq.isolated_differential(0.0, *args, 1.098, 0.3, 5e-3, 1.0) == pytest.approx(-2e-3)
    even = eq.isolated_differential(0.6e-9, *args, 1.1, 0.3, 5e-3, 1.0)
    assert eq.isolated_differential(0.6e-9, *args, 1.098, 0.3, 5e-3, 1.0) == pytest.approx(even - 2e-3, abs=2e-4)


def test_isolated_differential_needs_the_tail_through_the_isolation_device():
    with pytest.raises(ValueError, match="restore tail"):
        eq.isolated_differential(0.6e-9, 10e-6, 1e-6, 20e-15, 20e-15, 4e-15, 0.0, 0.0, 20e-15, 0.1e-9, 0.2e-9,
                                 0.52, 0.52, 0.5, 1e-3, 1.0)


def test_isolated_differential_needs_the_coupling_below_the_node():
    with pytest.raises(ValueError, match="coupling"):
        eq.isolated_differential(0.6e-9, 10e-6, 1e-6, 20e-15, 20e-15, 4e-15, 4e-15, 0.0, 20e-15, 0.1e-9, 0.2e-9,
                                 1.1, 1.1, 0.5, 1e-3, 1.0)


def test_read_model_chains_the_equations():
    p = Parameters.from_mapping(GOOD)
    t0 = eq.dead_time(20e-15, 1.5, eq.thermal_voltage(27), 10e-6, 1e-6)
    expected = eq.isolated_differential(0.6e-9, 10e-6, 1e-6, 20e-15, 12e-15, 4e-15, 1e-15, 3e-15, 20e-15, t0, 0.2e-9,
                                        1.1, 1.1, 0.5, 1e-3, 0.6)
    assert read_model.differential(p, 0.6e-9) == pytest.approx(expected)
    assert read_model.free_differential(p, 0.6e-9) == pytest.approx(
        eq.latch_differential(0.6e-9, 10e-6, 1e-6, 20e-15, t0, 0.2e-9, 0.6))
    assert read_model.error_probability(p, 0.6e-9) == pytest.approx(eq.error_probability(expected, 3e-3, 4e-3))


# Worst of two reads, picked by value
@pytest.mark.parametrize("errors", [(3.0, 7.0), (7.0, 3.0)])
def test_worst_takes_the_larger_value_in_either_order(errors):
    cases = [{"read": read, "error": error} for read, error in enumerate(errors)]
    picked = eq.worst(cases, key=lambda case: case["error"])
    assert picked["error"] == 7.0
    assert picked["read"] == errors.index(7.0)


@pytest.mark.parametrize("columns", [(0.100, 0.120), (0.120, 0.100)])
def test_bench_reports_the_worse_read(columns):
    records = {read: Parameters.from_mapping(GOOD) for read in (0, 1)}
    model = float(read_model.differential(records[0], 0.6e-9))
    column = {f"t_sense_{read}": 0.6e-9 for read in (0, 1)}
    column |= {f"dv_column_{read}": model * factor for read, factor in enumerate(columns[i] / 0.1 for i in (0, 1))}
    cases = bench.compare(records, column)
    lines = bench.report(records, cases, {"latch_offset": 0.0, "trip_pad": 0.0, "pad_to_latch": 2.0})
    figures = dict(line.split(" = ") for line in lines)
    expected = max(eq.error_pct(model, model * factor / 0.1) for factor in columns)
    assert float(figures["dv_error_pct"]) == pytest.approx(expected, rel=1e-4)
    assert int(figures["dv_error_read"]) == columns.index(0.120)


# Parameter record
def test_parameters_accept_a_full_record():
    p = Parameters.from_mapping(GOOD)
    assert p.i_cell == 10e-6 and p.offset == 0.0


def test_parameters_take_a_read_suffix():
    values = dict(GOOD, i_cell_1=12e-6)
    assert Parameters.from_mapping(values, read=1).i_cell == 12e-6
    assert Parameters.from_mapping(values, read=0).i_cell == 10e-6


@pytest.mark.parametrize("name", sorted(GOOD))
def test_parameters_reject_a_missing_one_by_name(name):
    values = {key: value for key, value in GOOD.items() if key != name}
    with pytest.raises(ParameterError, match=rf"\b{name}\b.*missing"):
        Parameters.from_mapping(values)


@pytest.mark.parametrize("garbled", ["abc", "1.2.3", None, True, float("nan"), float("inf"), "nan"])
def test_parameters_reject_a_garbled_one_by_name(garbled):
    with pytest.raises(ParameterError, match=r"\bc_sl\b"):
        Parameters.from_mapping(dict(GOOD, c_sl=garbled))


@pytest.mark.parametrize("name", ["i_cell", "c_bl", "g_m", "sigma_off", "c_x", "v_t_iso", "beta_iso", "v_start", "v_other", "c_cm", "c_ds"])
def test_parameters_reject_zero_and_negative(name):
    for bad in (0.0, -1e-6):
        with pytest.raises(ParameterError, match=rf"\b{name}\b.*positive"):
            Parameters.from_mapping(dict(GOOD, **{name: bad}))


def test_parameters_accept_a_negative_offset():
    assert Parameters.from_mapping(dict(GOOD, offset=-0.01)).offset == -0.01


def test_parameters_reject_a_threshold_above_the_start():
    with pytest.raises(ParameterError, match="v_t_iso"):
        Parameters.from_mapping(dict(GOOD, v_t_iso=1.2))
    with pytest.raises(ParameterError, match="v_t_iso.*v_other"):
        Parameters.from_mapping(dict(GOOD, v_other=0.45))


def test_parameters_take_no_coupling_of_the_clamp_side_nodes_but_no_negative_one():
    assert Parameters.from_mapping(dict(GOOD, c_xx=0.0)).c_xx == 0.0
    with pytest.raises(ParameterError, match=r"\bc_xx\b.*negative"):
        Parameters.from_mapping(dict(GOOD, c_xx=-1e-15))
    with pytest.raises(ParameterError, match="c_xx.*below c_x"):
        Parameters.from_mapping(dict(GOOD, c_xx=4e-15))


def test_parameters_reject_a_tail_above_the_cell_current():
    with pytest.raises(ParameterError, match="i_tail"):
        Parameters.from_mapping(dict(GOOD, i_tail=20e-6))


# Reading ngspice output
LOG = """
Doing analysis at TEMP = 27.000000
t_wl_0              =  1.233634e-08
q_lift_0            =  8.25425e-15 from=  1.19299e-08 to=  1.23638e-08
dv_column_0 = 1.6345710000e-01
"""


def test_measures_read_values():
    values = spice.measures(LOG, ["t_wl_0", "q_lift_0", "dv_column_0"])
    assert values == {"t_wl_0": 1.233634e-08, "q_lift_0": 8.25425e-15, "dv_column_0": 0.1634571}


def test_measures_reject_a_missing_one():
    with pytest.raises(spice.SimulationError, match="c_bl_0 is missing"):
        spice.measures(LOG, ["t_wl_0", "c_bl_0"])


@pytest.mark.parametrize("text", ["failed", "1.2.3e", "nan", "inf", "-"])
def test_measures_reject_a_garbled_one(text):
    with pytest.raises(spice.SimulationError, match="t_sae_0"):
        spice.measures(LOG + f"t_sae_0 = {text}\n", ["t_sae_0"])


def test_waveform_rejects_a_missing_or_garbled_file(tmp_path):
    with pytest.raises(spice.SimulationError, match="not written"):
        spice.waveform(tmp_path / "none.txt")
    (tmp_path / "bad.txt").write_text("0 1\n1e-9 x\n")
    with pytest.raises(spice.SimulationError, match="bad.txt"):
        spice.waveform(tmp_path / "bad.txt")
    (tmp_path / "nan.txt").write_text("0 1\n1e-9 nan\n")
    with pytest.raises(spice.SimulationError, match="garbled"):
        spice.waveform(tmp_path / "nan.txt")


# Finding the core's devices
CORE = """* a core cut down to its read path
.subckt column_core WL0 VCLAMP VDD VSS
X1 bl VCLAMP xsa_xl VSS sg13_lv_nmos w=1u l=1u
X2 xsa_xl VCLAMP bl VSS sg13_lv_nmos w=1u l=1u
X3 sl xsa_iso xsa_xl VDD sg13_lv_pmos w=1u l=0.13u
X4 xcell0_q WL0 bl VSS sg13_lv_nmos w=0.15u l=0.7u
Cw1 bl VSS 1f
Cw2 xsa_xl xsa_xr 1f
Cw3 xsa_xr xsa_xl 0.5f
.ends column_core
"""


def test_core_finds_every_finger():
    core = Core(CORE)
    assert [device.name for device in core.clamp(0)] == ["X1", "X2"]
    assert [device.name for device in core.isolation(0)] == ["X3"]
    assert [device.name for device in core.access(0, 0)] == ["X4"]
    assert core.clamp(0)[0].size("w") == pytest.approx(1e-6)


def test_core_sums_the_capacitors_between_two_nets():
    core = Core(CORE)
    assert core.coupling("xsa_xl", "xsa_xr") == pytest.approx(1.5e-15)
    assert core.coupling("sl", "slb") == 0


def test_core_names_a_missing_device():
    with pytest.raises(NetlistError, match="clamp on blb"):
        Core(CORE).clamp(1)


def test_core_needs_its_subcircuit():
    with pytest.raises(NetlistError, match="column_core"):
        Core(CORE.replace("column_core", "other"))


def test_spice_numbers():
    assert spice_number("0.42u") == pytest.approx(0.42e-6)
    assert spice_number("2meg") == pytest.approx(2e6)
    with pytest.raises(NetlistError):
        spice_number("wide")
