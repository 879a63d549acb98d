"""The read model evaluated from one parameter record."""

from . import equations as eq


def dead_time(p):
    return eq.dead_time(p.c_bl, p.n, eq.thermal_voltage(p.temp), p.i_cell, p.i_tail)


def clamp_time_constant(p):
    return eq.clamp_time_constant(p.c_bl, p.g_m)


def differential(p, t):
    """Latch-node differential at t after the wordline's 50% point."""
    clip = eq.clip_level(p.vdd, p.v_bl, p.v_dsat)
    return eq.latch_differential(t, p.i_cell, p.c_sl, dead_time(p), clamp_time_constant(p), clip)


def error_probability(p, t):
    return eq.error_probability(differential(p, t), p.sigma_off, p.v_n, p.offset)


def resolve_time(p, t):
    return eq.resolve_time(p.tau_latch, p.vdd, differential(p, t))
