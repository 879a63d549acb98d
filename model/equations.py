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


def clamp_currents(t, i_cell, i_tail, t0, tau_c):
    """(read clamp, other clamp) currents at t after the wordline's 50% point.

    The read clamp holds I_tail through the dead time and then approaches I_cell with tau_c. The other
    side's bitline has no cell on it and only rises, so its clamp's current falls from I_tail with the
    same time constant from the wordline's rise.
    """
    t = np.maximum(np.asarray(t, dtype=float), 0.0)
    after = np.maximum(t - t0, 0.0)
    return i_tail + (i_cell - i_tail) * (1 - np.exp(-after / tau_c)), i_tail * np.exp(-t / tau_c)


def clamp_charges(t, i_cell, i_tail, t0, tau_c):
    """(read clamp, other clamp) charge since the wordline's 50% point, the integrals of clamp_currents."""
    t = np.maximum(np.asarray(t, dtype=float), 0.0)
    after = np.maximum(t - t0, 0.0)
    read = i_tail * t + (i_cell - i_tail) * (after - tau_c * (1 - np.exp(-after / tau_c)))
    return read, i_tail * tau_c * (1 - np.exp(-t / tau_c))


def latch_differential(t, i_cell, i_tail, c_sl, t0, tau_c, clip):
    """Latch-node differential at time t after the wordline's 50% point with each clamp's whole current
    on its latch node."""
    read, other = clamp_charges(t, i_cell, i_tail, t0, tau_c)
    return np.minimum((read - other) / c_sl, clip)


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


def pair_step(charge, common, differential):
    """Level changes of two coupled nodes that take charge[0] and charge[1]: the pair's common mode
    moves on their sum over twice its common-mode capacitance, their difference on the difference over
    its differential-mode capacitance."""
    mean = (charge[0] + charge[1]) / (2 * common)
    half = (charge[0] - charge[1]) / (2 * differential)
    return np.array([mean + half, mean - half])


def isolated_nodes(t, i_cell, i_tail, c_sl, c_cm, c_x, c_xx, c_ds, c_bl, t0, tau_c, v_start, v_other, v_t, beta):
    """Levels of the two latch nodes (read side, other side) at times t after the wordline's 50% point,
    each clamp drawing its current from its clamp-side node X, which the isolation device refills from
    the latch node.

    The latch nodes are a coupled pair: c_sl is their differential-mode capacitance and c_cm their
    common-mode one. The clamp-side nodes are coupled by c_xx, so c_x, the capacitance of one node X
    falling while the other is held, is c_x + c_xx in differential mode and c_x - c_xx in common
    mode. Each clamp's drain share of its channel charge follows its bitline: while the bitline moves
    at dV_BL/dt the clamp takes c_ds dV_BL/dt more from node X than its channel current, and each
    bitline moves on its clamp's current less the cell's over c_bl. The read side's latch node starts
    at v_start and the other at v_other, each node X where its isolation device carries I_tail.
    """
    times = np.asarray(t, dtype=float)
    end = float(np.max(times))
    node = np.array([v_start, v_other])      # read side, other side
    if end <= 0:
        return np.broadcast_to(node, times.shape + (2,)).copy()
    if isolation_current(min(node), v_t, v_t, beta) <= i_tail:
        raise ValueError(f"the isolation device cannot carry the restore tail at {min(node):.3f} V")
    if not 0 <= c_xx < c_x:
        raise ValueError(f"the clamp-side nodes' coupling ({c_xx:g} F) must be below their capacitance ({c_x:g} F)")
    inner = np.array([brentq(lambda level: isolation_current(start, level, v_t, beta) - i_tail, v_t, start)
                      for start in node])
    drawn = np.array([i_cell, 0.0])          # the cell's current on each bitline

    # explicit steps, at least four to the shortest time constant of a node X
    steps = max(ISOLATED_STEPS, math.ceil(4 * end * beta * (max(node) - v_t) / (c_x - c_xx)))
    grid = np.linspace(0.0, end, steps + 1)
    step = grid[1]
    levels = np.empty((steps + 1, 2))
    levels[0] = node
    for k in range(steps):
        clamps = np.array(clamp_currents(grid[k], i_cell, i_tail, t0, tau_c))
        bitline_slope = (clamps - drawn) / c_bl
        through = isolation_current(node, inner, v_t, beta)
        node = node - pair_step(through * step, c_cm, c_sl)
        inner = inner + pair_step((through - clamps - c_ds * bitline_slope) * step, c_x - c_xx, c_x + c_xx)
        levels[k + 1] = node
    return np.stack([np.interp(times, grid, levels[:, side]) for side in (0, 1)], axis=-1)


def isolated_differential(t, i_cell, i_tail, c_sl, c_cm, c_x, c_xx, c_ds, c_bl, t0, tau_c, v_start, v_other, v_t, beta,
                          clip):
    """Latch-node differential (other side less read side) at time t of isolated_nodes, clipped."""
    levels = isolated_nodes(t, i_cell, i_tail, c_sl, c_cm, c_x, c_xx, c_ds, c_bl, t0, tau_c, v_start, v_other, v_t, beta)
    return np.minimum(levels[..., 1] - levels[..., 0], clip)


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
