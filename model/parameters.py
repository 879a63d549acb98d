"""Parameter record of the read model for one read value at one corner."""

import math
from dataclasses import dataclass, fields


class ParameterError(ValueError):
    pass


@dataclass(frozen=True)
class Parameters:
    vdd: float          # V
    temp: float         # C
    i_cell: float       # A, cell current at the clamp's bitline level
    i_tail: float       # A, read clamp's restore tail at the wordline's 50% point
    n: float            # clamp's effective slope factor between I_tail and I_cell
    g_m: float          # S, read clamp at I_cell
    c_sl: float         # F, latch nodes, differential mode
    c_cm: float         # F, latch nodes, common mode
    c_bl: float         # F, bitline
    c_x: float          # F, node between the read clamp and its isolation device, the other side's held
    c_xx: float         # F, coupling between the two clamp-side nodes (zero where the netlist has none)
    c_ds: float         # F, clamp's drain charge against its source level
    v_t_iso: float      # V, isolation device's threshold, square law
    beta_iso: float     # A/V^2, isolation device's gain factor, square law
    v_start: float      # V, read side's latch node at the wordline's 50% point
    v_other: float      # V, the other latch node at the wordline's 50% point
    v_bl: float         # V, bitline at I_cell
    v_dsat: float       # V, read clamp's saturation voltage at I_cell
    tau_latch: float    # s
    sigma_off: float    # V, latch offset sigma at the latch nodes
    v_n: float          # V, latch noise (estimate)
    offset: float       # V, latch's systematic offset against this read

    # may be zero or negative
    SIGNED = ("temp", "offset")
    # may be zero
    NONNEGATIVE = ("c_xx",)
    # the same for reading 0 and 1
    SHARED = ("vdd", "temp", "tau_latch", "sigma_off", "v_n")

    @classmethod
    def names(cls):
        return [field.name for field in fields(cls)]

    @classmethod
    def from_mapping(cls, values, read=None):
        """Parameters from {name: value}, where a per-read name carries the suffix _0 or _1 if read is given."""
        taken = {}
        for name in cls.names():
            key = name
            if read is not None and f"{name}_{read}" in values:
                key = f"{name}_{read}"
            if key not in values:
                wanted = f"{name}_{read} or {name}" if read is not None else name
                raise ParameterError(f"model parameter {wanted} is missing")
            raw = values[key]
            if isinstance(raw, bool):
                raise ParameterError(f"model parameter {key} is not a number: {raw!r}")
            try:
                value = float(raw)
            except (TypeError, ValueError):
                raise ParameterError(f"model parameter {key} is not a number: {raw!r}") from None
            if not math.isfinite(value):
                raise ParameterError(f"model parameter {key} is not finite: {raw!r}")
            if name in cls.NONNEGATIVE and value < 0:
                raise ParameterError(f"model parameter {key} must not be negative, got {value:g}")
            if name not in cls.SIGNED + cls.NONNEGATIVE and value <= 0:
                raise ParameterError(f"model parameter {key} must be positive, got {value:g}")
            taken[name] = value
        if taken["i_tail"] >= taken["i_cell"]:
            raise ParameterError(f"model parameter i_tail ({taken['i_tail']:g} A) must be below i_cell ({taken['i_cell']:g} A)")
        for start in ("v_start", "v_other"):
            if taken["v_t_iso"] >= taken[start]:
                raise ParameterError(f"model parameter v_t_iso ({taken['v_t_iso']:g} V) must be below {start} ({taken[start]:g} V)")
        if taken["c_xx"] >= taken["c_x"]:
            raise ParameterError(f"model parameter c_xx ({taken['c_xx']:g} F) must be below c_x ({taken['c_x']:g} F)")
        return cls(**taken)
