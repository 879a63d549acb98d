"""Read timing and error model of the clamped-bitline sense amplifier."""

import numpy as np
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
