"""Read timing and error model of the clamped-bitline sense amplifier."""

import math

import numpy as np
from scipy.optimize import brentq
from scipy.special import ndtr

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19


def thermal_voltage(temp_c):
    return BOLTZMANN * (temp_c + 273.15) / CHARGE


def dead_time(c_bl, n, u_t, i_cell, i_tail):
    """Time the cell takes to pull its bitline down until the read clamp carries I_cell instead of I_tail."""
    return c_bl * n * u_t * np.log(i_cell / i_tail) / i_cell


def clamp_time_constant(c_bl, g_m):
    return c_bl / g_m


def clip_level(vdd, v_bl, v_dsat):
    """The read latch node cannot fall below V_BL plus the clamp's saturation voltage."""
    return vdd - v_bl - v_dsat


def latch_differential(t, i_cell, c_sl, t0, tau_c, clip):
    """Latch-node differential at time t after the wordline's 50% point."""
    t_after = np.maximum(np.asarray(t, dtype=float) - t0, 0.0)
    dv = i_cell / c_sl * (t_after - tau_c * (1 - np.exp(-t_after / tau_c)))
    return np.minimum(dv, clip)


def isolation_current(v_sl, v_x, v_t, beta):
    """Current of the isolation PMOS from the latch node to the clamp-side node, gate at VSS, in the
    symmetric square law: each end's overdrive is its own level less the threshold."""
    source = np.maximum(v_sl - v_t, 0.0)
    drain = np.maximum(v_x - v_t, 0.0)
    return beta / 2 * (source ** 2 - drain ** 2)


def isolation_fit(first, second):
    """(v_t, beta) of the square law through two (v_sl, v_x, current) points, the first at the higher latch node."""
    (v_sl_a, v_x_a, i_a), (v_sl_b, v_x_b, i_b) = first, second

    def overdrives(v_sl, v_x, v_t):
        return max(v_sl - v_t, 0.0) ** 2 - max(v_x - v_t, 0.0) ** 2

    def mismatch(v_t):
        return overdrives(v_sl_a, v_x_a, v_t) * i_b - overdrives(v_sl_b, v_x_b, v_t) * i_a

    low, high = 0.0, min(v_sl_a, v_sl_b) - 1e-4
    if not (i_a > 0 and i_b > 0 and v_sl_a > v_sl_b > 0) or mismatch(low) * mismatch(high) > 0:
        raise ValueError(f"no square law through the isolation device's points {first} and {second}")
    v_t = brentq(mismatch, low, high, xtol=1e-9)
    return v_t, 2 * i_a / overdrives(v_sl_a, v_x_a, v_t)


ISOLATED_STEPS = 4000


def isolated_differential(t, i_cell, i_tail, c_sl, c_x, t0, tau_c, v_start, v_t, beta, clip):
    """Latch-node differential at time t after the wordline's 50% point, with each clamp's current reaching
    its latch node through the isolation device and the clamp-side node.

    The read clamp draws I_tail + (I_cell - I_tail)(1 - exp(-t'/tau_c)) from its clamp-side node, the other
    side's clamp I_tail exp(-t'/tau_c), so their difference is the ramp of latch_differential. All four
    nodes start at v_start, the clamp-side nodes at the level where the isolation device carries I_tail.
    """
    times = np.asarray(t, dtype=float)
    end = float(np.max(times))
    if end <= 0:
        return np.zeros_like(times)
    if isolation_current(v_start, v_t, v_t, beta) <= i_tail:
        raise ValueError(f"the isolation device cannot carry the restore tail at {v_start:.3f} V")
    v_x = brentq(lambda level: isolation_current(v_start, level, v_t, beta) - i_tail, v_t, v_start)
    node = np.array([v_start, v_start])      # read side, other side
    inner = np.array([v_x, v_x])

    # explicit steps, at least four to the clamp-side node's shortest time constant
    steps = max(ISOLATED_STEPS, math.ceil(4 * end * beta * (v_start - v_t) / c_x))
    grid = np.linspace(0.0, end, steps + 1)
    step = grid[1]
    dv = np.zeros_like(grid)
    for k in range(steps):
        decay = math.exp(-max(grid[k] - t0, 0.0) / tau_c)
        clamps = np.array([i_tail + (i_cell - i_tail) * (1 - decay), i_tail * decay])
        through = isolation_current(node, inner, v_t, beta)
        node = node - through / c_sl * step
        inner = inner + (through - clamps) / c_x * step
        dv[k + 1] = node[1] - node[0]
    return np.minimum(np.interp(times, grid, dv), clip)


def error_probability(dv, sigma_off, v_n, offset=0.0):
    """Probability that the latch resolves the wrong way; offset is the latch's own offset against this read."""
    return ndtr(-(np.asarray(dv, dtype=float) - offset) / np.hypot(sigma_off, v_n))


def resolve_time(tau_latch, vdd, dv):
    return tau_latch * np.log(vdd / 2 / np.asarray(dv, dtype=float))


def slope_factor(delta_v_gs, u_t, i_cell, i_tail):
    """Effective slope factor n of the clamp, from its gate-source step between the two currents."""
    return delta_v_gs / (u_t * np.log(i_cell / i_tail))


def error_pct(model, column):
    return abs(model - column) / abs(column) * 100


def worst(cases, key):
    """The case (a dict or tuple) with the largest value of key, so the worse of two reads is taken by value."""
    return max(cases, key=key)
