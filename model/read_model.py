"""The read model evaluated from one parameter record."""

from . import equations as eq


def dead_time(p):
    return eq.dead_time(p.c_bl, p.n, eq.thermal_voltage(p.temp), p.i_cell, p.i_tail)


def clamp_time_constant(p):
    return eq.clamp_time_constant(p.c_bl, p.g_m)


def clip(p):
    return eq.clip_level(p.vdd, p.v_bl, p.v_dsat)


def free_differential(p, t):
    """Latch-node differential with the whole clamp current on the latch node."""
    return eq.latch_differential(t, p.i_cell, p.i_tail, p.c_sl, dead_time(p), clamp_time_constant(p), clip(p))


def differential(p, t):
    """Latch-node differential at t after the wordline's 50% point."""
    return eq.isolated_differential(t, p.i_cell, p.i_tail, p.c_sl, p.c_cm, p.c_x, p.c_xx, p.c_ds, p.c_bl,
                                    dead_time(p), clamp_time_constant(p), p.v_start, p.v_other, p.v_t_iso, p.beta_iso,
                                    clip(p))


def error_probability(p, t):
    return eq.error_probability(differential(p, t), p.sigma_off, p.v_n, p.offset)


def resolve_time(p, t):
    return eq.resolve_time(p.tau_latch, p.vdd, differential(p, t))
