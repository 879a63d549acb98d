import re
import subprocess
import sys
from pathlib import Path

import pytest

import column_benches as benches
from column_benches import Cycle, edge

REPOSITORY = Path(__file__).resolve().parents[1]
VDD = 1.2
BUILDS = {"pattern": benches.pattern, "read": benches.read, "power": benches.power, "testmode": benches.testmode}

# The stand-in clock crosses mid-rail this long after each nominal edge, as the bench's clock buffer would.
CLOCK_DELAY = 0.06

# The write driver decodes its own pull-downs inside the core.
PULL_DOWNS = ("xdut.xcore.xwd_pdl", "xdut.xcore.xwd_pdr")


# Stand-in column
class Wave:
    """A node voltage built forward in time from ramps, times in ns."""

    def __init__(self, level=0.0):
        self.points = [(0.0, level)]

    @property
    def level(self):
        return self.points[-1][1]

    def to(self, time, level, ramp=0.1):
        """Ramp to level with the 50% point at time."""
        if level == self.level:
            return
        start = time - ramp / 2
        assert start > self.points[-1][0], f"ramp at {time} ns overlaps the one before"
        self.points += [(start, self.level), (start + ramp, level)]

    def pulse(self, start, stop, level, ramp=0.1):
        base = self.level
        self.to(start, level, ramp)
        self.to(stop, base, ramp)

    def source(self, name, node):
        body = " ".join(f"{time:.4f}n {level:.6g}" for time, level in self.points)
        return f"{name} {node} 0 pwl({body})"


class Column:
    """PWL sources on the nodes that the generated measures read, placed at their hierarchical names."""

    def __init__(self):
        self.nodes = {}
        self.load = None

    def __getitem__(self, path):
        return self.nodes[path]

    def wave(self, path, level=0.0):
        self.nodes[path] = Wave(level)
        return self.nodes[path]

    def deck(self, body):
        lines = ["* stand-in column", f".param vdd={VDD}", "VDD vdd 0 {vdd}", "EHALF vhalf 0 vdd 0 0.5"]
        if self.load:
            lines.append(self.load.source("ILOAD", "vdd"))
        tree = {}
        for path, wave in self.nodes.items():
            *instances, node = path.split(".")
            for depth in range(len(instances) + 1):
                tree.setdefault(tuple(instances[:depth]), [])
            tree[tuple(instances)].append((node, wave))
        blocks = []
        for instances, leaves in sorted(tree.items()):
            inner = [wave.source(f"V_{node}", node) for node, wave in leaves]
            inner += [f"{child[-1]} {'_'.join(('stub',) + child)}" for child in tree
                      if len(child) == len(instances) + 1 and child[:-1] == instances]
            if instances:
                name = "_".join(("stub",) + instances)
                blocks += [f".subckt {name}", *inner, f".ends {name}"]
            else:
                lines += inner
        return "\n".join(lines + blocks + body) + "\n"


def generate(build):
    """(cycles, cells, lines) of a deck, its header left out."""
    captured = {}

    def header(title, cycles, cells):
        captured.update(cycles=cycles, cells=cells)
        return []

    with pytest.MonkeyPatch.context() as patch:
        patch.setattr(benches, "header", header)
        lines = build()
    return captured["cycles"], captured["cells"], lines


def stored_words(cycles, cells):
    """The word each read finds, from the power-up words and the writes before it."""
    memory, found = list(cells), {}
    for index, cycle in enumerate(cycles):
        if cycle.kind == "write":
            memory[cycle.row] = cycle.data
        elif cycle.kind == "read":
            found[index] = memory[cycle.row]
    return found


def cell_waves(column, cycles, cells, rows, flips=()):
    """Cell nodes that follow the writes, with a stand-in upset after SAE of each read in flips."""
    memory = list(cells)
    waves = {row: column.wave(f"xdut.xcore.xcell{row}_q", cells[row] * VDD) for row in rows}
    for index, cycle in enumerate(cycles):
        start = edge(index)
        if cycle.kind == "write":
            memory[cycle.row] = cycle.data
            if cycle.row in waves:
                waves[cycle.row].to(start + 1.5, cycle.data * VDD)
        if index in flips:
            waves[cycle.row].pulse(start + 3.0, edge(index + 1) + 0.5, (1 - memory[cycle.row]) * VDD)


def measures_of(lines):
    """{name: text after the name} for every .meas line, in order."""
    found = {}
    for line in lines:
        words = line.split(maxsplit=3)
        if words and words[0].lower() == ".meas":
            assert words[2] not in found, f"measure {words[2]} is defined twice"
            found[words[2]] = words[3]
    return found


# Read-back check
def test_read_checks_known_answer(ngspice):
    cycles = [Cycle("read", row, expect=1 - row % 2) for row in range(5)] + [Cycle("idle")]
    column = Column()
    q = column.wave("q")
    q.to(edge(0) + 2.0, VDD)         # read of 1 arrives
    q.to(edge(1) + 2.0, 0.0)         # read of 0 arrives
    # the third read (1) never arrives
    q.to(edge(3) + 2.0, VDD)         # the fourth read (0) moves the wrong way
    # the fifth read (1) finds Q already high
    lines = [".tran 10p 60n", *benches.read_checks(cycles, range(5)), ".end"]
    result = ngspice(column.deck(lines))
    assert [result[f"err{index}"] for index in range(5)] == [0, 0, 1, 1, 1]
    assert result["errors"] == 3


def test_read_checks_pass_a_clean_sequence(ngspice):
    cycles = [Cycle("read", 0, expect=1), Cycle("read", 1, expect=0), Cycle("idle")]
    column = Column()
    q = column.wave("q")
    q.to(edge(0) + 2.0, VDD)
    q.to(edge(2) - 0.1, 0.0)         # just before the next edge
    result = ngspice(column.deck([".tran 10p 40n", *benches.read_checks(cycles, [0, 1]), ".end"]))
    assert result["errors"] == 0


def test_read_checks_fail_a_late_word(ngspice):
    cycles = [Cycle("read", 0, expect=1), Cycle("idle")]
    column = Column()
    column.wave("q").to(edge(1) + 0.05, VDD)  # after the next edge
    result = ngspice(column.deck([".tran 10p 30n", *benches.read_checks(cycles, [0]), ".end"]))
    assert result["errors"] == 1


# Latch-node differential
def test_latch_checks_sign_and_edge(ngspice):
    cycles = [Cycle("read", 15, expect=1), Cycle("read", 15, expect=0), Cycle("read", 15, expect=1), Cycle("idle")]
    column = Column()
    sae, sl, slb = column.wave("sae"), column.wave("xdut.xcore.sl", VDD), column.wave("xdut.xcore.slb", VDD)
    for index, (high, low) in enumerate([(sl, slb), (slb, sl), (slb, sl)]):
        start, diff = edge(index), [0.150, 0.120, 0.090][index]
        high.to(start + 1.0, VDD - 0.05)
        low.to(start + 1.0, VDD - 0.05 - diff)
        sae.pulse(start + 1.9, start + 3.0, VDD)
        low.to(start + 2.4, 0.0)             # the latch resolves before SAE falls
        high.to(start + 3.5, VDD)
        low.to(start + 3.6, VDD)
    lines = [".tran 10p 40n"]
    for index in range(3):
        lines += benches.latch_checks(cycles, index)
    result = ngspice(column.deck(lines + [".end"]))
    # the third read resolved against its expected value
    assert result["dv0"] == pytest.approx(0.150, abs=1e-4)
    assert result["dv1"] == pytest.approx(0.120, abs=1e-4)
    assert result["dv2"] == pytest.approx(-0.090, abs=1e-4)


def test_latch_checks_fail_a_read_that_never_fires(ngspice):
    cycles = [Cycle("read", 15, expect=1), Cycle("read", 15, expect=0), Cycle("idle")]
    column = Column()
    sae, sl, slb = column.wave("sae"), column.wave("xdut.xcore.sl", VDD), column.wave("xdut.xcore.slb", VDD)
    # the first read never fires, the second one does
    start = edge(1)
    sl.to(start + 1.0, VDD - 0.17)
    slb.to(start + 1.0, VDD - 0.05)
    sae.pulse(start + 1.9, start + 3.0, VDD)
    lines = [".tran 10p 30n", *benches.latch_checks(cycles, 0), *benches.latch_checks(cycles, 1), ".end"]
    result = ngspice(column.deck(lines))
    assert result.get("dv0") is None
    assert result["dv1"] == pytest.approx(0.120, abs=1e-4)


def test_nested_pairs():
    assert benches.nested("min", ["a", "b", "c"]) == "min(a, min(b, c)) + 0 * (a + b + c)"
    assert benches.nested("max", ["a"]) == "a + 0 * (a)"


# Read deck
def read_column(cycles, cells, flips=(), order="middle", silent=(), drop=(), late=(), ready=None, resets=None):
    """A column whose reads give the figures in read_known().

    Reads in silent never fire and leave Q where it was, reads in late raise RDY only in the
    next cycle, and nodes in drop are left out. ready maps an access to RDY's lowest level and
    the time of its rise after the access's own edge (None for no rise), and resets maps an
    access to the peak of its left pull-down gate and the level of BL as the gate lets go.
    """
    known = read_known(cycles, order)
    ready, resets = ready or {}, resets or {}
    column = Column()
    clk, q, sae, rdy = column.wave("clk"), column.wave("q"), column.wave("sae"), column.wave("rdy", VDD)
    sl, slb = column.wave("xdut.xcore.sl", VDD), column.wave("xdut.xcore.slb", VDD)
    xl, xr = column.wave("xdut.xcore.xsa_xl", 0.6), column.wave("xdut.xcore.xsa_xr", 0.6)
    bl, blb = column.wave("xdut.xcore.bl", 0.45), column.wave("xdut.xcore.blb", 0.45)
    pdl, pdr = column.wave(PULL_DOWNS[0]), column.wave(PULL_DOWNS[1])
    wordlines = [column.wave(f"wl{row}") for row in range(16)]
    wrs, tme = column.wave("wrs"), column.wave("tme")

    def access(index, cycle):
        start = edge(index)
        clk.pulse(start + CLOCK_DELAY, start + 5 + CLOCK_DELAY, VDD)
        bottom, rise = ready.get(index, (0.0, 3.0 if cycle.kind != "read" or index in silent else None))
        rdy.to(start + 0.2, bottom)

        # reset: each bitline flat at its own level as its gate falls through half of VDD
        gate, level = resets.get(index, (VDD, known["reset"][index, "l"]))
        bl.pulse(start + 0.3, start + 0.85, level)
        blb.pulse(start + 0.3, start + 0.85, known["reset"][index, "r"])
        pdl.pulse(start + 0.25, start + 0.7, gate)
        pdr.pulse(start + 0.25, start + 0.7, VDD)

        if cycle.kind == "write":
            wordlines[cycle.row].pulse(start + 1.0, start + 2.9, VDD)
            wrs.pulse(start + 1.0, start + 2.9, VDD)
            # the write's own release comes as its bitline rises again, and must not count
            (bl if cycle.data == 0 else blb).pulse(start + 1.2, start + 2.2, 0.0)
            (pdl if cycle.data == 0 else pdr).pulse(start + 1.2, start + 2.2, VDD)
        if cycle.kind == "test":
            tme.pulse(start + 0.5, start + 2.9, VDD)
            sae.pulse(start + 1.9, start + 3.0, VDD)
        if cycle.kind != "read" or index in silent:
            if rise is not None:
                rdy.to(start + rise, VDD)
            return
        wordlines[cycle.row].pulse(start + 1.0, start + 1.9, VDD)
        high, low = (sl, slb) if cycle.expect == 1 else (slb, sl)
        inner, other = (xl, xr) if cycle.expect == 0 else (xr, xl)
        level = VDD - 0.05 - known["dv"].get(index, 0.2)
        high.to(start + 1.0, VDD - 0.05)
        low.to(start + 1.0, level)
        # the drop on the read side, and a larger one on the other side, both gone once SAE is up
        inner.pulse(start + 1.0, start + 2.3, level - known["iso"].get(index, 0.02))
        other.pulse(start + 1.0, start + 2.3, VDD - 0.05 - 0.25)
        sae.pulse(start + 1.9, start + 3.0, VDD)
        low.to(start + 2.4, 0.0)
        high.to(start + 3.5, VDD)
        low.to(start + 3.6, VDD)
        access = known["access"].get(index, 2.5)
        q.to(start + access, cycle.expect * VDD)
        rdy.to(edge(index + 1) + 0.08 if index in late else start + access + known["ready"].get(index, 0.4), VDD)
        # the side that holds the cell's 0 dips while SAE is high; the reset dip before it must not count
        (blb if cycle.expect == 1 else bl).pulse(start + 2.0, start + 2.8, known["dip"].get(index, 0.40))

    for index, cycle in enumerate(cycles):
        if cycle.kind != "idle":
            access(index, cycle)
    cell_waves(column, cycles, cells, sorted({cycle.row for cycle in cycles if cycle.kind == "read"}), flips)
    for node in drop:
        del column.nodes[node]
    return column


def ranked(count, order):
    """Unequal weights 0..1 whose largest is inside the list, first or last."""
    middle = count // 2
    weights = {
        "middle": [1 - abs(rank - middle) / middle + 0.01 * rank for rank in range(count)],
        "first": [1 - rank / count for rank in range(count)],
        "last": [(rank + 1) / count for rank in range(count)],
    }[order]
    return [weight / max(weights) for weight in weights]


def read_known(cycles, order="middle"):
    far = max(cycle.row for cycle in cycles)
    cases = [index for index, cycle in enumerate(cycles) if cycle.kind == "read" and cycle.row == far]
    timed = [index for index, cycle in enumerate(cycles) if "timed" in cycle.tags]
    accesses = [index for index, cycle in enumerate(cycles) if cycle.kind != "idle"]
    dv = {index: 0.190 - 0.060 * weight for index, weight in zip(cases, ranked(len(cases), order))}
    iso = {index: 0.010 + 0.030 * weight for index, weight in zip(cases, ranked(len(cases), order))}
    access = {index: 2.40 + 0.40 * weight for index, weight in zip(timed, ranked(len(timed), order))}
    # RDY 0.5 ns after Q at most, 0.15 ns before it at least
    ready = {index: 0.50 - 0.65 * weight for index, weight in zip(timed, ranked(len(timed), order))}
    dip = {cases[1]: 0.33, timed[0]: 0.29}
    zeros = min(dv[index] for index in cases if cycles[index].expect == 0)
    ones = min(dv[index] for index in cases if cycles[index].expect == 1)
    # bitlines at the end of each reset, from 3 mV below VSS to 15 mV above it, BL and BLB in turn
    sides = [(index, side) for index in accesses for side in "lr"]
    reset = {key: -0.003 + 0.018 * weight for key, weight in zip(sides, ranked(len(sides), order))}
    return {"cases": cases, "timed": timed, "dv": dv, "iso": iso, "access": access, "ready": ready, "dip": dip,
            "balance": zeros - ones, "reset": reset}


@pytest.fixture(scope="module")
def read_deck():
    return generate(benches.read)


def test_read_sequence(read_deck):
    cycles, cells, lines = read_deck
    known = read_known(cycles)
    assert stored_words(cycles, cells) == {index: cycle.expect for index, cycle in enumerate(cycles) if cycle.kind == "read"}
    # for each value, a far read right after a far read of it and right after a write of it over itself
    far, before, held, word = 15, [None] + cycles[:-1], [], cells[15]
    for cycle in cycles:
        held.append(word)
        if cycle.kind == "write" and cycle.row == far:
            word = cycle.data
    for value in (0, 1):
        reads = [index for index in known["cases"] if cycles[index].expect == value]
        assert any(before[index].kind == "read" and before[index].row == far and before[index].expect == value for index in reads)
        assert any(before[index].kind == "write" and before[index].row == far and before[index].data == value
                   and held[index - 1] == value for index in reads)
    # a timed read must move Q, so the one before it read the other value and no firing came between
    for index in known["timed"]:
        before = [cycle for cycle in cycles[:index] if cycle.kind in ("read", "test")][-1]
        assert before.kind == "read" and before.expect != cycles[index].expect, f"read {index} does not move Q"
    # every kind of access is checked for RDY and the reset, and the mode windows moved to the test-mode deck
    measures = measures_of(lines)
    assert {cycle.kind for cycle in cycles} == {"read", "write", "test"}
    for index, cycle in enumerate(cycles):
        for name in (f"rdy_low{index}", f"rdy_end{index}", f"reset_l{index}", f"reset_r{index}"):
            assert name in measures, name
    assert "mode_errors" not in measures


@pytest.mark.parametrize("order", ["middle", "first", "last"])
def test_read_dv_latch(read_deck, ngspice, order):
    cycles, cells, lines = read_deck
    known = read_known(cycles, order)
    result = ngspice(read_column(cycles, cells, order=order).deck(lines))
    for index, value in known["dv"].items():
        assert result[f"dv{index}"] == pytest.approx(value, abs=1e-4)
    assert result["dv_latch_mv"] == pytest.approx(130.0, abs=0.1)
    assert result["dv_latch_mv"] == pytest.approx(1000 * min(known["dv"].values()), abs=0.1)


@pytest.mark.parametrize("order, balance", [("middle", 12.0), ("first", -30.0), ("last", 30.0)])
def test_read_balance(read_deck, ngspice, order, balance):
    cycles, cells, lines = read_deck
    known = read_known(cycles, order)
    assert 1000 * known["balance"] == pytest.approx(balance, abs=1e-6)
    result = ngspice(read_column(cycles, cells, order=order).deck(lines))
    assert result["dv_balance_mv"] == pytest.approx(balance, abs=0.1)


@pytest.mark.parametrize("order", ["middle", "first", "last"])
def test_read_access_time(read_deck, ngspice, order):
    cycles, cells, lines = read_deck
    known = read_known(cycles, order)
    result = ngspice(read_column(cycles, cells, order=order).deck(lines))
    worst = max(known["access"].values()) - CLOCK_DELAY
    assert worst == pytest.approx(2.80 - CLOCK_DELAY)
    assert result["t_access_ns"] == pytest.approx(worst, abs=2e-3)


@pytest.mark.parametrize("order", ["middle", "first", "last"])
def test_read_isolation_drop(read_deck, ngspice, order):
    cycles, cells, lines = read_deck
    known = read_known(cycles, order)
    result = ngspice(read_column(cycles, cells, order=order).deck(lines))
    for index, value in known["iso"].items():
        assert result[f"iso{index}"] == pytest.approx(value, abs=1e-4)
    assert result["iso_drop_mv"] == pytest.approx(40.0, abs=0.1)


@pytest.mark.parametrize("order", ["middle", "first", "last"])
def test_read_q_to_rdy(read_deck, ngspice, order):
    cycles, cells, lines = read_deck
    known = read_known(cycles, order)
    result = ngspice(read_column(cycles, cells, order=order).deck(lines))
    for index, value in known["ready"].items():
        assert result[f"trdy{index}"] - result[f"tq{index}"] == pytest.approx(1e-9 * value, abs=2e-12)
    # RDY ahead of Q reads negative
    assert min(known["ready"].values()) == pytest.approx(-0.15)
    assert result["q_to_rdy_ps"] == pytest.approx(-150.0, abs=2)


def test_read_late_rdy_fails(read_deck, ngspice):
    cycles, cells, lines = read_deck
    known = read_known(cycles)
    # RDY of one timed read rises just after the next clock edge
    result = ngspice(read_column(cycles, cells, late={known["timed"][2]}).deck(lines))
    assert result.get(f"trdy{known['timed'][2]}") is None
    assert result.get("q_to_rdy_ps") is None
    assert result["t_access_ns"] == pytest.approx(2.80 - CLOCK_DELAY, abs=2e-3)
    assert result["rdy_errors"] == 1


# RDY in every access
def accesses_of(cycles, kind):
    return [index for index, cycle in enumerate(cycles) if cycle.kind == kind]


def test_read_ready_clean(read_deck, ngspice):
    cycles, cells, lines = read_deck
    result = ngspice(read_column(cycles, cells).deck(lines))
    assert result["rdy_errors"] == 0


def test_read_ready_errors_counted(read_deck, ngspice):
    cycles, cells, lines = read_deck
    known = read_known(cycles)
    writes, tests = accesses_of(cycles, "write"), accesses_of(cycles, "test")
    period = edge(1) - edge(0)
    ready = {
        writes[0]: (VDD, 3.0),                   # never falls
        tests[1]: (0.15 * VDD, 3.0),             # falls, but not below 10% of VDD
        writes[2]: (0.0, period - 0.02),         # at 20% of VDD 50 ps before the next edge
        writes[4]: (0.0, None),                  # stays low into the next access
        # none of these counts
        writes[1]: (0.08 * VDD, 3.0),
        writes[3]: (0.0, period - 0.15),
        tests[0]: (0.0, 8.0),
    }
    result = ngspice(read_column(cycles, cells, late={known["timed"][5]}, ready=ready).deck(lines))
    # the access after the one that stays low still falls, so that fault counts once
    assert result["rdy_errors"] == 5
    assert result[f"rdy_low{writes[0]}"] == pytest.approx(VDD, abs=1e-3)
    assert result[f"rdy_end{writes[2]}"] == pytest.approx(0.2 * VDD, abs=1e-3)


# Bitlines at the end of the reset
@pytest.mark.parametrize("order", ["middle", "first", "last"])
def test_read_reset_level(read_deck, ngspice, order):
    cycles, cells, lines = read_deck
    known = read_known(cycles, order)
    result = ngspice(read_column(cycles, cells, order=order).deck(lines))
    for (index, side), value in list(known["reset"].items())[::7]:
        assert result[f"reset_{side}{index}"] == pytest.approx(value, abs=1e-5)
    assert result["bl_reset_mv"] == pytest.approx(15.0, abs=0.01)


@pytest.mark.parametrize("kind", ["read", "write", "test"])
def test_read_bitline_left_high_by_a_reset(read_deck, ngspice, kind):
    cycles, cells, lines = read_deck
    # a gate that rises only to 0.7 V lets go of a bitline still at 250 mV
    index = accesses_of(cycles, kind)[-1]
    result = ngspice(read_column(cycles, cells, resets={index: (0.7, 0.25)}).deck(lines))
    assert result["bl_reset_mv"] == pytest.approx(250.0, abs=0.01)


def weak_reset_cases():
    cycles = benches.read_cycles()
    writes = accesses_of(cycles, "write")
    cases = [("read", accesses_of(cycles, "read")[0]), ("test", accesses_of(cycles, "test")[0]),
             ("write of 1", next(index for index in writes if cycles[index].data == 1))]
    # In a write of 0 the write's own release of PDL comes after the reset's span, so a reset
    # that never got there must still fail.
    zero = next(index for index in writes if cycles[index].data == 0)
    cases.append(("write of 0", zero))
    return cases


@pytest.mark.parametrize("kind, index", weak_reset_cases())
def test_read_reset_below_half_vdd_fails(read_deck, ngspice, kind, index):
    cycles, cells, lines = read_deck
    result = ngspice(read_column(cycles, cells, resets={index: (0.45 * VDD, 0.0)}).deck(lines))
    assert result.get(f"reset_l{index}") is None
    assert result.get("bl_reset_mv") is None
    assert result["rdy_errors"] == 0


def test_read_that_never_fires_fails(read_deck, ngspice):
    cycles, cells, lines = read_deck
    known = read_known(cycles)
    # a timed read of 0 that neither fires nor moves Q, while the reads after it work
    silent = known["timed"][1]
    assert silent in known["cases"] and cycles[silent].expect == 0
    result = ngspice(read_column(cycles, cells, silent={silent}).deck(lines))
    assert result.get(f"dv{silent}") is None
    for name in ("dv_latch_mv", "dv_balance_mv", "t_access_ns", "iso_drop_mv", "q_to_rdy_ps"):
        assert result.get(name) is None, name
    assert result["cell_flips"] == 0
    assert result["rdy_errors"] == 0


@pytest.mark.parametrize("node, figures", [
    ("q", ["t_access_ns", "q_to_rdy_ps"]),
    ("rdy", ["q_to_rdy_ps", "rdy_errors"]),
    ("xdut.xcore.slb", ["dv_latch_mv", "dv_balance_mv", "iso_drop_mv"]),
    ("xdut.xcore.xsa_xr", ["iso_drop_mv"]),
    ("xdut.xcore.blb", ["bl_reset_mv"]),
    (PULL_DOWNS[0], ["bl_reset_mv"]),
    (PULL_DOWNS[1], ["bl_reset_mv"]),
])
def test_read_missing_node_fails(read_deck, ngspice, node, figures):
    cycles, cells, lines = read_deck
    result = ngspice(read_column(cycles, cells, drop=[node]).deck(lines))
    for name in figures:
        assert result.get(name) is None, name


def test_read_cells_kept(read_deck, ngspice):
    cycles, cells, lines = read_deck
    result = ngspice(read_column(cycles, cells).deck(lines))
    assert result["cell_flips"] == 0


def test_read_cell_flips_counted(read_deck, ngspice):
    cycles, cells, lines = read_deck
    known = read_known(cycles)
    flips = (known["timed"][0], known["cases"][-1])
    result = ngspice(read_column(cycles, cells, flips).deck(lines))
    assert result["cell_flips"] == 2


def test_read_lowest_bitline(read_deck, ngspice):
    cycles, cells, lines = read_deck
    result = ngspice(read_column(cycles, cells).deck(lines))
    assert result["bl_min_mv"] == pytest.approx(290, abs=0.5)


# Test-mode deck
def pad_difference(cycle):
    return cycle.pads[0] - cycle.pads[1]


def staircase(cycles, tag):
    return [index for index, cycle in enumerate(cycles) if tag in cycle.tags]


def pad_known(cycles, peak=None, commons=(0.0031, 0.0052), share=1.0):
    """Pad differential, common level and latch-node differential at SAE for each firing.

    The pads carry share of the forced differential and miss it by a few tenths of a mV, by 0.6
    and -0.9 mV at the climbing staircase's first and last steps. peak names the climbing step
    whose level the descending staircase meets 1.3 mV higher. The common level sits commons
    above 0.4 VDD at the climbing staircase's first and last steps and 10 mV above it elsewhere.
    """
    rising, falling = staircase(cycles, "after0"), list(reversed(staircase(cycles, "after1")))
    first, last = rising[0], rising[-1]
    tests = [index for index, cycle in enumerate(cycles) if cycle.kind == "test"]
    error = {index: 0.0001 * (index * 7 % 9) - 0.0004 for index in tests}
    error |= {first: 0.0006, last: -0.0009}
    if peak is not None:
        error[falling[rising.index(peak)]] = error[peak] + 0.0013
    pads = {index: share * pad_difference(cycles[index]) + error[index] for index in tests}
    common = {index: 0.4 * VDD + 0.010 for index in tests} | {first: 0.4 * VDD + commons[0], last: 0.4 * VDD + commons[1]}
    latch = {index: 0.8 * pads[index] + 0.003 for index in tests} | {first: -0.0150, last: 0.0212}
    settle = max(abs(pads[up] - pads[down]) for up, down in zip(rising, falling))
    return {"error": error, "pads": pads, "common": common, "latch": latch, "first": first, "last": last,
            "settle": settle}


def trip_column(cycles, rise, fall, fault=None, strays=(), pads=None):
    """A column whose latch turns to 1 above rise and back to 0 below fall, with one planted fault.

    strays lists (cycle, node, level) pulses planted late in a cycle, and pads the levels of
    pad_known().
    """
    pads = pads or pad_known(cycles)
    column = Column()
    q, sae, tme, wrs = column.wave("q"), column.wave("sae"), column.wave("tme"), column.wave("wrs")
    tpa, tpb = column.wave("tpa", VDD), column.wave("tpb", VDD)
    sl, slb = column.wave("xdut.xcore.sl", VDD), column.wave("xdut.xcore.slb", VDD)
    wordlines = [column.wave(f"wl{row}") for row in range(16)]
    tests = [index for index, cycle in enumerate(cycles) if cycle.kind == "test"]
    target = {
        "wordline": tests[3], "small wordline": tests[3], "missed firing": tests[3], "weak firing": tests[3],
        "extra firing": tests[3], "missed first step": staircase(cycles, "after0")[0],
        "missed last step": staircase(cycles, "after0")[-1],
        "wobble": next(index for index in tests if "after0" in cycles[index].tags and pad_difference(cycles[index]) == pytest.approx(0.016)),
        "wrong output": next(index for index in tests if pad_difference(cycles[index]) == pytest.approx(0.04)),
        "wrong conditioning": next(index for index in tests if pad_difference(cycles[index]) == pytest.approx(-0.04)
                                   and index > tests[10]),
    }.get(fault)
    state = 0
    for index, cycle in enumerate(cycles):
        start = edge(index)
        if cycle.kind == "read":
            wordlines[cycle.row].pulse(start + 1.0, start + 1.9, VDD)
            sae.pulse(start + 1.9, start + 3.0, VDD)
            state = cycle.expect
        elif cycle.kind == "write":
            wordlines[cycle.row].pulse(start + 1.0, start + 2.9, VDD)
            wrs.pulse(start + 1.0, start + 2.9, VDD)
        else:
            difference = pad_difference(cycle)
            if state == 0 and difference > rise or state == 1 and difference < fall:
                state = 1 - state
            # the tester steps the pads half a period ahead, and they settle short of its levels
            common, differential = pads["common"][index], pads["pads"][index]
            tpa.to(start - 5.0, common + differential / 2)
            tpb.to(start - 5.0, common - differential / 2)
            sl.pulse(start + 1.0, start + 3.5, VDD - 0.05 + pads["latch"][index] / 2)
            slb.pulse(start + 1.0, start + 3.5, VDD - 0.05 - pads["latch"][index] / 2)
            tme.pulse(start + 0.5, start + 2.9, VDD)
            firing = VDD
            if index == target:
                if fault in ("wordline", "small wordline"):
                    wordlines[5].pulse(start + 1.0, start + 1.9, 0.15 if fault == "wordline" else 0.09)
                elif fault in ("missed firing", "missed first step", "missed last step"):
                    firing = 0.0
                elif fault == "weak firing":
                    firing = 0.85 * VDD
            sae.pulse(start + 1.9, start + 3.0, firing)
            if index == target and fault == "extra firing":
                sae.pulse(start + 7.0, start + 8.0, VDD)
        output = state
        if index == target and fault in ("wrong output", "wrong conditioning", "wobble"):
            output = 1 - state
        q.to(start + 2.5, output * VDD)
        for stray, node, level in strays:
            if stray == index:
                column[node].pulse(start + 5.5, start + 6.5, level)
    return column


@pytest.fixture(scope="module")
def testmode_deck():
    return generate(benches.testmode)


def test_testmode_sequence(testmode_deck):
    cycles, cells, _ = testmode_deck
    assert stored_words(cycles, cells) == {index: cycle.expect for index, cycle in enumerate(cycles) if cycle.kind == "read"}
    for cycle in cycles:
        if cycle.kind == "test":
            difference = pad_difference(cycle)
            assert cycle.expect == (None if abs(difference) < 0.030 else int(difference > 0))
    # a read, then writes and firings at -40 mV, then the two ramps, each closed by a firing of the other sign
    kinds = [cycle.kind if cycle.kind != "test" else round(1000 * pad_difference(cycle)) for cycle in cycles]
    up = list(range(-20, 21, 4))
    assert kinds == ["read", "write", -40, "write", -40, *up, 40, *reversed(up), -40]
    assert [index for index, cycle in enumerate(cycles) if "condition" in cycle.tags] == [2, 4, 16, 28]
    # Every step before the trip follows the decision of the step before it, and the first step
    # follows a checked firing that decides the ramp's own way.
    for tag, decision in (("after0", 0), ("after1", 1)):
        steps = staircase(cycles, tag)
        assert [round(1000 * pad_difference(cycles[index])) for index in steps] == sorted(up, reverse=bool(decision))
        assert steps == list(range(steps[0], steps[0] + len(steps)))
        assert "condition" in cycles[steps[0] - 1].tags and cycles[steps[0] - 1].expect == decision
        assert "condition" in cycles[steps[-1] + 1].tags and cycles[steps[-1] + 1].expect == 1 - decision
    pairs = {(earlier.kind, later.kind) for earlier, later in zip(cycles, cycles[1:])}
    assert ("test", "write") in pairs and ("write", "test") in pairs


@pytest.mark.parametrize("rise, fall, up, down", [
    (0.006, -0.002, 6.0, -2.0), (-0.009, -0.009, -10.0, -10.0), (0.019, -0.019, 18.0, -18.0), (-0.019, -0.0195, -18.0, -18.0),
])
def test_testmode_trip_point(testmode_deck, ngspice, rise, fall, up, down):
    cycles, _, lines = testmode_deck
    result = ngspice(trip_column(cycles, rise, fall).deck(lines))
    assert result["errors"] == 0
    assert result["trip_after0_mv"] == pytest.approx(up, abs=0.01)
    assert result["trip_after1_mv"] == pytest.approx(down, abs=0.01)
    assert result["trip_mv"] == pytest.approx((up + down) / 2, abs=0.01)
    assert result["turns_after0"] == 1 and result["turns_after1"] == 1


def test_testmode_history_sign(testmode_deck, ngspice):
    cycles, _, lines = testmode_deck
    result = ngspice(trip_column(cycles, 0.006, -0.002).deck(lines))
    assert result["trip_history_mv"] == pytest.approx(8.0, abs=0.01)


@pytest.mark.parametrize("fault, errors", [
    ("wordline", 1), ("small wordline", 0), ("missed firing", 1), ("weak firing", 1),
    ("extra firing", 1), ("wrong output", 1), ("wrong conditioning", 1),
])
def test_testmode_errors(testmode_deck, ngspice, fault, errors):
    cycles, _, lines = testmode_deck
    result = ngspice(trip_column(cycles, 0.006, -0.002, fault).deck(lines))
    assert result["errors"] == errors


def test_testmode_wordline_window(testmode_deck, ngspice):
    cycles, _, lines = testmode_deck
    # the write between the two -40 mV firings raises its own wordline, which is no error
    assert cycles[3].kind == "write" and cycles[2].kind == cycles[4].kind == "test"
    measures = measures_of(lines)
    assert f"from={edge(4):.1f}n" in measures["wlmax0"]
    result = ngspice(trip_column(cycles, 0.006, -0.002).deck(lines))
    assert result["wlmax0"] == 0 and result["errors"] == 0
    # a wordline in the firing between the writes is left to mode_errors
    result = ngspice(trip_column(cycles, 0.006, -0.002, strays=[(2, "wl4", 0.2 * VDD)]).deck(lines))
    assert result["errors"] == 0 and result["mode_errors"] == 1
    result = ngspice(trip_column(cycles, 0.006, -0.002, strays=[(4, "wl4", 0.2 * VDD)]).deck(lines))
    assert result["errors"] == 1 and result["mode_errors"] == 1


@pytest.mark.parametrize("rise, fall, up, down", [
    (0.025, -0.002, None, -2.0),    # never turns after a 0
    (0.006, -0.025, 6.0, None),     # never turns after a 1
    (-0.025, -0.028, None, None),   # turned before either staircase starts
    (0.025, 0.022, None, None),
])
def test_testmode_trip_outside_the_staircase_fails(testmode_deck, ngspice, rise, fall, up, down):
    cycles, _, lines = testmode_deck
    result = ngspice(trip_column(cycles, rise, fall).deck(lines))
    assert result["errors"] == 0
    for name, value in (("trip_after0_mv", up), ("trip_after1_mv", down)):
        if value is None:
            assert result.get(name) is None, name
        else:
            assert result[name] == pytest.approx(value, abs=0.01)
    assert result.get("trip_mv") is None and result.get("trip_history_mv") is None


def test_testmode_staircase_that_turns_three_times(testmode_deck, ngspice):
    cycles, _, lines = testmode_deck
    result = ngspice(trip_column(cycles, 0.006, -0.002, "wobble").deck(lines))
    # low at every step up to 4 mV and again at 16 mV, so eight steps count before the trip
    assert result["errors"] == 0
    assert result["turns_after0"] == 3 and result["turns_after1"] == 1
    assert result["trip_after0_mv"] == pytest.approx(10.0, abs=0.01)
    assert result["trip_after1_mv"] == pytest.approx(-2.0, abs=0.01)


def test_testmode_missing_output_fails(testmode_deck, ngspice):
    cycles, _, lines = testmode_deck
    column = trip_column(cycles, 0.006, -0.002)
    del column.nodes["q"]
    result = ngspice(column.deck(lines))
    for name in ("errors", "trip_after0_mv", "trip_after1_mv"):
        assert result.get(name) is None, name


# Pads and latch nodes at SAE
@pytest.mark.parametrize("peak", [5, 10, 15])
@pytest.mark.parametrize("commons", [(0.0031, 0.0052), (0.0052, -0.0031)])
def test_testmode_pad_figures(testmode_deck, ngspice, peak, commons):
    cycles, _, lines = testmode_deck
    known = pad_known(cycles, peak, commons)
    result = ngspice(trip_column(cycles, 0.006, -0.002, pads=known).deck(lines))
    assert result["errors"] == 0
    for index in staircase(cycles, "after0") + staircase(cycles, "after1"):
        assert result[f"pad{index}"] == pytest.approx(known["pads"][index], abs=1e-6)
    assert known["settle"] == pytest.approx(0.0013)
    assert result["pad_settle_mv"] == pytest.approx(1.3, abs=1e-3)
    # 40 mV forced, 38.5 mV at the pads
    assert result["pad_share"] == pytest.approx(0.0385 / 0.04, abs=1e-4)
    assert result["pad_shift_mv"] == pytest.approx(5.2, abs=1e-3)
    # 36.2 mV at the latch nodes for 38.5 mV at the pads
    assert result["latch_gain"] == pytest.approx(0.0362 / 0.0385, abs=1e-4)


def test_testmode_pads_short_of_the_tester(testmode_deck, ngspice):
    cycles, _, lines = testmode_deck
    # Pads at 90% of the forced differential land alike from both sides, so only the share
    # shows it. Their common level sits below 0.4 VDD at both steps.
    known = pad_known(cycles, commons=(-0.0042, -0.0017), share=0.9)
    result = ngspice(trip_column(cycles, 0.006, -0.002, pads=known).deck(lines))
    assert result["pad_settle_mv"] == pytest.approx(1000 * known["settle"], abs=1e-3)
    assert result["pad_share"] == pytest.approx((0.9 * 0.04 - 0.0015) / 0.04, abs=1e-4)
    assert result["pad_shift_mv"] == pytest.approx(-1.7, abs=1e-3)


def test_testmode_condition_firings_bear_on_no_pad_figure(testmode_deck, ngspice):
    cycles, _, lines = testmode_deck
    known = pad_known(cycles)
    for index in (2, 4, 16, 28):
        known["pads"][index] += 0.01
    result = ngspice(trip_column(cycles, 0.006, -0.002, pads=known).deck(lines))
    assert result["pad_settle_mv"] == pytest.approx(1000 * known["settle"], abs=1e-3)
    assert result["pad_share"] == pytest.approx(0.0385 / 0.04, abs=1e-4)


# The pad and latch measures read their nodes through par(), whose expression source creates a
# node that the netlist lacks. Held by rshunt, such a node reads 0 V instead of failing.
PAR_NODE = ("the pad and latch measures find par('v(tpa) - v(tpb)') and par('v(xdut.xcore.sl) - "
            "v(xdut.xcore.slb)'), and ngspice creates a node that only such an expression names, which "
            "rshunt holds at 0 V, so a missing node gives a figure instead of failing it")


@pytest.mark.parametrize("node, void, kept", [
    ("sae", ["pad_settle_mv", "pad_share", "pad_shift_mv", "latch_gain"], []),
    ("tpa", ["pad_settle_mv", "pad_share", "pad_shift_mv", "latch_gain"], []),
    ("xdut.xcore.sl", ["latch_gain"], ["pad_settle_mv", "pad_share", "pad_shift_mv"]),
])
def test_testmode_pad_figures_missing_node_fails(testmode_deck, ngspice, node, void, kept):
    cycles, _, lines = testmode_deck
    column = trip_column(cycles, 0.006, -0.002)
    del column.nodes[node]
    result = ngspice(column.deck(lines))
    for name in void:
        assert result.get(name) is None, name
    for name in kept:
        assert result.get(name) is not None, name


@pytest.mark.parametrize("fault", ["missed first step", "missed last step"])
def test_testmode_step_without_firing_voids_pad_figures(testmode_deck, ngspice, fault):
    cycles, _, lines = testmode_deck
    result = ngspice(trip_column(cycles, 0.006, -0.002, fault).deck(lines))
    assert result["errors"] >= 1
    for name in ("pad_settle_mv", "pad_share", "latch_gain"):
        assert result.get(name) is None, name


@pytest.mark.parametrize("fault", [
    "missed first step",
    "missed last step",
])
def test_testmode_step_without_firing_voids_pad_shift(testmode_deck, ngspice, fault):
    cycles, _, lines = testmode_deck
    result = ngspice(trip_column(cycles, 0.006, -0.002, fault).deck(lines))
    assert result.get("pad_shift_mv") is None


# Changes of mode
def mode_changes(cycles):
    """(test after a write, write after a test, write before a test, a read)."""
    pairs = list(zip(range(len(cycles)), cycles, cycles[1:]))
    test_after_write = next(index + 1 for index, earlier, later in pairs if (earlier.kind, later.kind) == ("write", "test"))
    write_after_test = next(index + 1 for index, earlier, later in pairs if (earlier.kind, later.kind) == ("test", "write"))
    write_before_test = test_after_write - 1
    read = next(index for index, cycle in enumerate(cycles) if cycle.kind == "read")
    return test_after_write, write_after_test, write_before_test, read


def test_testmode_mode_changes_clean(testmode_deck, ngspice):
    cycles, _, lines = testmode_deck
    result = ngspice(trip_column(cycles, 0.006, -0.002).deck(lines))
    assert result["mode_errors"] == 0


def test_testmode_mode_errors_counted(testmode_deck, ngspice):
    cycles, _, lines = testmode_deck
    test, write, last_write, read = mode_changes(cycles)
    assert (test, write, last_write, read) == (2, 3, 1, 0)
    last_test = max(index for index, cycle in enumerate(cycles) if cycle.kind == "test")
    strays = [
        (test, "wl5", 0.12 * VDD), (write + 1, "wrs", 0.15 * VDD), (write, "tme", 0.12 * VDD), (last_write, "sae", 0.5 * VDD),
        (last_test, "wl15", 0.2 * VDD),
        # none of these counts: below 10% of VDD, or a strobe that belongs to the access
        (test, "wl9", 0.08 * VDD), (write, "sae", 0.08 * VDD), (test, "tme", VDD), (test, "sae", VDD),
        (write, "wl3", VDD), (write, "wrs", VDD), (read, "tme", VDD), (read, "wrs", VDD),
    ]
    result = ngspice(trip_column(cycles, 0.006, -0.002, strays=strays).deck(lines))
    assert result["mode_errors"] == 5


@pytest.mark.parametrize("node", ["wrs", "tme", "wl7"])
def test_testmode_mode_missing_node_fails(testmode_deck, ngspice, node):
    cycles, _, lines = testmode_deck
    column = trip_column(cycles, 0.006, -0.002)
    del column.nodes[node]
    result = ngspice(column.deck(lines))
    assert result.get("mode_errors") is None


# Pattern deck
def pattern_column(cycles, cells, stuck=(), standby=()):
    """Reads return their word at 2.5 ns except those in stuck; standby lists (node, level) left on while stopped."""
    column = Column()
    q = column.wave("q")
    column.wave("tme")
    pdl, pdr = column.wave(PULL_DOWNS[0]), column.wave(PULL_DOWNS[1])
    pre_n = column.wave("pre_n", VDD)
    wordlines = [column.wave(f"wl{row}") for row in range(16)]
    for index, cycle in enumerate(cycles):
        start = edge(index)
        if cycle.kind == "idle":
            continue
        pdl.pulse(start + 0.3, start + 0.8, VDD)
        pdr.pulse(start + 0.3, start + 0.8, VDD)
        pre_n.pulse(start + 0.3, start + 1.0, 0.0)
        wordlines[cycle.row].pulse(start + 1.0, start + 1.9, VDD)
        if cycle.kind == "write":
            (pdl if cycle.data == 0 else pdr).pulse(start + 1.2, start + 1.9, VDD)
        elif index not in stuck:
            q.to(start + 2.5, cycle.expect * VDD)
    stop = edge(next(index for index, cycle in enumerate(cycles) if cycle.kind == "idle"))
    # a tail of the last access inside the first nanosecond of standby is allowed
    pdl.pulse(stop + 0.3, stop + 0.6, VDD)
    for node, level in standby:
        column[node].pulse(stop + 12.0, stop + 14.0, level)
    return column


@pytest.fixture(scope="module")
def pattern_deck():
    return generate(benches.pattern)


def counted_reads(lines):
    return sorted(int(name[2:]) for name in measures_of(lines) if re.fullmatch(r"qs\d+", name))


def test_pattern_sequence(pattern_deck):
    cycles, cells, lines = pattern_deck
    assert stored_words(cycles, cells) == {index: cycle.expect for index, cycle in enumerate(cycles) if cycle.kind == "read"}
    counted = counted_reads(lines)
    assert len(counted) == 32
    assert sorted({(cycles[index].row, cycles[index].expect) for index in counted}) == [(row, value) for row in range(16) for value in (0, 1)]


def test_pattern_clean(pattern_deck, ngspice):
    cycles, cells, lines = pattern_deck
    result = ngspice(pattern_column(cycles, cells).deck(lines))
    assert result["errors"] == 0
    assert result["standby_drive"] == 0


def test_pattern_faults(pattern_deck, ngspice):
    cycles, cells, lines = pattern_deck
    counted = counted_reads(lines)
    # a read that returns nothing fails, and so does the next read, which then finds Q already at its value
    stuck = (counted[4], counted[-1])
    standby = [(PULL_DOWNS[1], 0.2), ("wl9", 0.15), ("pre_n", 1.0), ("tme", 0.2), (PULL_DOWNS[0], 0.08)]
    result = ngspice(pattern_column(cycles, cells, stuck, standby).deck(lines))
    assert {index: result[f"err{index}"] for index in counted if result[f"err{index}"]} == {counted[4]: 1, counted[5]: 1, counted[-1]: 1}
    assert result["errors"] == 3
    assert result["standby_drive"] == 4


@pytest.mark.parametrize("node, figure", [("q", "errors"), (PULL_DOWNS[0], "standby_drive"), ("pre_n", "standby_drive")])
def test_pattern_missing_node_fails(pattern_deck, ngspice, node, figure):
    cycles, cells, lines = pattern_deck
    column = pattern_column(cycles, cells)
    del column.nodes[node]
    result = ngspice(column.deck(lines))
    assert result.get(figure) is None


# Power deck
def test_power(ngspice):
    cycles, cells, lines = generate(benches.power)
    assert stored_words(cycles, cells) == {index: cycle.expect for index, cycle in enumerate(cycles) if cycle.kind == "read"}
    column = Column()
    column.load = Wave(2e-3)                       # start-up current, before the measured cycles
    vclamp = column.wave("vclamp", 0.5)
    column.load.to(edge(2) - 0.5, 80e-6)
    vclamp.to(edge(2) - 0.5, 0.62)
    for index in range(2, len(cycles)):
        start = edge(index)
        column.load.pulse(start + 1.0, start + 2.0, 480e-6)
        vclamp.pulse(start + 1.0, start + 2.0, 0.62 - (0.012 if index == 6 else 0.008))
    result = ngspice(column.deck(lines))
    assert result["idd_ua"] == pytest.approx(80 + 400 * 1.0 / 10, abs=0.05)
    assert result["vclamp_ripple_mv"] == pytest.approx(12.0, abs=0.01)
    del column.nodes["vclamp"]
    result = ngspice(column.deck(lines))
    assert result.get("vclamp_ripple_mv") is None


# Offset deck
OFFSET_DECK = REPOSITORY / "benches" / "offset.sp"
WORDLINES = " ".join(f"WL{row}" for row in range(16))
LOGIC = """.subckt {name} X A VDD VSS
BX X VSS v = v(VDD) * 0.5 * (1 + tanh((v(A) - 0.5 * v(VDD)) / 0.3))
.ends {name}
"""


def offset_cells(gain, offset, memory=0.0, fires=True, gated=True):
    """Stand-ins for the cells that the offset deck instantiates.

    In each of the two firings the latch-node differential grows from the PRE_N release (0.9 and
    3.9 ns) to gain times the pad differential at SAE's 50% point (1.7 and 4.7 ns), and on beyond
    it. OUT wins when the gained pad differential exceeds offset less memory after a decision of 0,
    or offset plus memory after a 1, in the second firing. MEM holds OUT - OUTB from the first. OUT and OUTB stay
    low while SAE is low, unless gated is False.
    """
    enable = "0.5 * (1 + tanh((v(SAE) - 0.5 * v(VDD)) / 0.01))" if gated else "1"
    decision = f"tanh(({gain} * (v(TPA) - v(TPB)) - {offset} - {memory} * (time > 3e-9) * v(mem) / v(VDD)) / 1e-6)"
    cells = "".join(f"XCELL{row} cell\n" for row in range(16))
    return [
        ".param vdd=1.2",
        ".subckt cparasitic a b c=1f", "C1 a b {c}", ".ends cparasitic",
        LOGIC.format(name="sg13g2_buf_2"), LOGIC.format(name="sg13g2_buf_4"),
        ".subckt cell", "RQ q 0 1meg", ".ends cell",
        ".subckt clamp_bias IBIAS VCLAMP VDD VSS", "RB IBIAS VSS 60k", "RC VCLAMP VSS 1meg", ".ends clamp_bias",
        f".subckt other_columns {WORDLINES} VCLAMP RST WRS DO PRE_N SAE TME TPA TPB VDD VSS", "C1 SAE VSS 200f",
        ".ends other_columns",
        f".subckt column_core {WORDLINES} VCLAMP SAE PRE_N RST WRS D TME TPA TPB OUT OUTB VDD VSS",
        cells,
        "BRAMP ramp VSS v = time < 3e-9 ? max(0, (time - 0.9e-9) / 0.8e-9) : max(0, (time - 3.9e-9) / 0.8e-9)",
        f"BSL SL VSS v = v(VDD) - 0.3 + 0.5 * {gain} * (v(TPA) - v(TPB)) * v(ramp)",
        f"BSLB SLB VSS v = v(VDD) - 0.3 - 0.5 * {gain} * (v(TPA) - v(TPB)) * v(ramp)",
        "CMEM mem VSS 1p",
        "BMEM VSS mem I = (time < 2.6e-9) * 1e-2 * (v(OUT) - v(OUTB) - v(mem))",
        f"BEN en VSS v = {enable}",
        f"BOUT OUT VSS v = {int(fires)} * v(VDD) * v(en) * 0.5 * (1 + {decision})",
        f"BOUTB OUTB VSS v = {int(fires)} * v(VDD) * v(en) * 0.5 * (1 - {decision})",
        ".ends column_core",
    ]


def offset_deck(cells, replace=None):
    """The committed offset deck on stand-in cells, its includes left out."""
    lines = OFFSET_DECK.read_text().splitlines()
    body = [line for line in lines[1:] if not line.lower().startswith(".include")]
    if replace:
        body = [replace.get(line.split()[0], line) if line.strip() else line for line in body]
    return "\n".join([lines[0], *cells, *body]) + "\n"


# Brackets at the pads at the end of each search: 60 mV in nine halvings after a 0, and 16 mV
# around the first trip in seven after a 1.
BRACKET_AFTER0 = 0.06 / 512
BRACKET_AFTER1 = 0.016 / 128


@pytest.mark.parametrize("gain, offset, memory", [
    (2.5, 0.012, 0.0), (0.5, -0.007, 0.0), (0.8, 0.020, 0.0), (1.2, -0.0345, 0.0),
    (2.5, 0.012, 0.004), (0.5, -0.007, -0.0015), (1.2, -0.030, 0.004),
    # 28 mV after a 0 and 34 mV after a 1, beyond the first search's span but inside the second's
    (1.0, 0.031, 0.003),
])
def test_offset_known_answer(ngspice, gain, offset, memory):
    result = ngspice(offset_deck(offset_cells(gain, offset, memory)))
    assert not result.errors
    # half a bracket at the pads, and the gained half bracket at the latch nodes
    after0, after1 = 1000 * BRACKET_AFTER0 / 2, 1000 * BRACKET_AFTER1 / 2
    assert result["trip_pad_mv"] == pytest.approx(1000 * offset / gain, abs=(after0 + after1) / 2)
    assert result["offset_after0_mv"] == pytest.approx(1000 * (offset - memory), abs=gain * after0)
    assert result["offset_after1_mv"] == pytest.approx(1000 * (offset + memory), abs=gain * after1)
    assert result["offset_mv"] == pytest.approx(1000 * offset, abs=gain * (after0 + after1) / 2)
    assert result["offset_history_mv"] == pytest.approx(2000 * abs(memory), abs=gain * (after0 + after1))


def test_offset_brackets():
    text = OFFSET_DECK.read_text()
    spans = re.findall(r"let lo = (.*)\n\s*let hi = (.*)\n\s*let steps = (\d+)", text)
    assert spans == [("-0.03", "0.03", "9"), ("trip_after0 / 1000 - 0.008", "trip_after0 / 1000 + 0.008", "7")]
    assert 0.06 / 2 ** 9 == pytest.approx(BRACKET_AFTER0) and 0.016 / 2 ** 7 == pytest.approx(BRACKET_AFTER1)


@pytest.mark.parametrize("gain, offset, memory, side", [
    # trips beyond 30 mV at the pads after a 0, the nearest at 32.5 mV
    (0.5, 0.040, 0.0, 0), (0.5, -0.031, 0.0, 0), (1.0, -0.2, 0.0, 0), (0.8, 0.026, 0.0, 0), (0.8, -0.026, 0.0, 0),
    # the trip after a 1 more than 8 mV from the one after a 0
    (1.0, 0.0, 0.005, 1), (1.0, 0.0, -0.0045, 1), (0.5, -0.007, -0.005, 1),
])
def test_offset_search_at_its_bound_fails(ngspice, gain, offset, memory, side):
    result = ngspice(offset_deck(offset_cells(gain, offset, memory)))
    assert not {"offset_mv", "trip_pad_mv", "offset_after0_mv", "offset_after1_mv", "offset_history_mv"} & set(result)
    # a search after a 1 around a first trip stuck at 30 mV may end at its bound as well
    bounds = {int(line.split("decision of ")[1][0]) for line in result.errors if "bound" in line}
    assert side in bounds and (side == 0 or bounds == {1}), result.errors


def test_offset_conditioning_against_its_sign_fails(ngspice):
    # 60 mV at the pads is 30 mV at the latch, under the 32 mV offset, so the firing meant to
    # decide 1 decides 0. After that 0 the trip lies at 24 mV, inside both searches' spans.
    result = ngspice(offset_deck(offset_cells(0.5, 0.032, 0.020)))
    assert "offset_mv" not in result and "trip_pad_mv" not in result
    assert not any("bound" in line for line in result.errors)
    assert any("conditioning" in line for line in result.errors)


def test_offset_latch_that_never_fires_fails(ngspice):
    result = ngspice(offset_deck(offset_cells(2.5, 0.012, fires=False)))
    assert "offset_mv" not in result
    assert result.errors


def test_offset_without_sae_edge_fails(ngspice):
    # the decisions still come, but the latch nodes have no SAE edge to be read at
    result = ngspice(offset_deck(offset_cells(2.5, 0.012, gated=False), {"VSAE": "VSAE sae_src 0 dc 0"}))
    assert "offset_mv" not in result
    assert any("unmeasured" in line for line in result.errors)


def test_offset_strobe_order():
    found = sources(OFFSET_DECK.read_text().splitlines())

    def crossings(name, rising):
        points, times = found[name], []
        for (t0, v0), (t1, v1) in zip(points, points[1:]):
            if (v0 < VDD / 2 <= v1) if rising else (v0 > VDD / 2 >= v1):
                times.append(t0 + (t1 - t0) * (VDD / 2 - v0) / (v1 - v0))
        return times

    period = 3.0
    for name, count in (("VRST", 2), ("VPRE", 2), ("VTME", 2), ("VSAE", 2)):
        assert len(crossings(name, True)) == count, name
    for first in range(2):
        shift = first * period

        def crossing(name, rising):
            return crossings(name, rising)[first] - shift

        reset = crossing("VRST", True)
        assert crossing("VPRE", False) == pytest.approx(reset)
        assert crossing("VRST", False) == pytest.approx(crossing("VTME", True))
        assert reset < crossing("VRST", False) < crossing("VPRE", True) < crossing("VSAE", True)
        assert crossing("VSAE", True) == pytest.approx(1.7)
    # the first access lets go of SAE and the test gates before the second one's reset
    assert crossings("VSAE", False)[0] < crossings("VRST", True)[1]
    assert crossings("VTME", False)[0] < crossings("VRST", True)[1]
    for name in ("VRST", "VPRE", "VTME", "VSAE"):
        ramps = [t1 - t0 for (t0, v0), (t1, v1) in zip(found[name], found[name][1:]) if v0 != v1]
        assert ramps and all(ramp == pytest.approx(0.1) for ramp in ramps), name


# Deck sources
def evaluate(level):
    return float(eval(level.strip("{}"), {"__builtins__": {}}, {"vdd": VDD}))


def sources(lines):
    """{source name: [(time ns, volts)]} for the dc and pwl sources of a deck."""
    found = {}
    for line in lines:
        match = re.match(r"(V\w+) \S+ 0 pwl\((.*)\)$", line)
        if match:
            words = match.group(2).split()
            found[match.group(1)] = [(float(words[i].rstrip("n")), evaluate(words[i + 1])) for i in range(0, len(words), 2)]
            continue
        match = re.match(r"(V\w+) \S+ 0 dc (\S+)$", line)
        if match:
            found[match.group(1)] = [(0.0, evaluate(match.group(2)))]
    return found


def level_at(points, time):
    times = [point[0] for point in points]
    assert times == sorted(times), "PWL times go backwards"
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if t0 <= time <= t1:
            return v0 if t1 == t0 else v0 + (v1 - v0) * (time - t0) / (t1 - t0)
    return points[-1][1]


@pytest.mark.parametrize("name", sorted(BUILDS))
def test_inputs_settle_around_each_edge(name):
    captured = {}
    original = benches.header

    def header(title, cycles, cells):
        captured["cycles"] = cycles
        return original(title, cycles, cells)

    with pytest.MonkeyPatch.context() as patch:
        patch.setattr(benches, "header", header)
        lines = BUILDS[name]()
    cycles, found = captured["cycles"], sources(lines)
    for index, cycle in enumerate(cycles):
        at = edge(index)
        if cycle.kind == "idle":
            assert level_at(found["VCLK"], at) == 0
            continue
        assert level_at(found["VCLK"], at) == pytest.approx(VDD / 2)
        assert level_at(found["VCLK"], at - 0.1) == 0 and level_at(found["VCLK"], at + 0.1) == pytest.approx(VDD)
        expected = {f"VA{bit}": cycle.row >> bit & 1 for bit in range(4)}
        expected |= {"VWE": cycle.kind == "write", "VTM": cycle.kind == "test"}
        if cycle.kind == "write":
            expected["VD"] = cycle.data
        for source, value in expected.items():
            # held from 2 ns before the edge to 2 ns after it
            for time in (at - 2.0, at, at + 2.0):
                assert level_at(found[source], time) == pytest.approx(value * VDD), f"{source} at {time} ns"
        if cycle.kind == "test":
            tpa, tpb = (level_at(found[source], at) for source in ("VTPA", "VTPB"))
            if cycle.pads == "vdd":
                assert (tpa, tpb) == pytest.approx((VDD, VDD))
            else:
                assert tpa - tpb == pytest.approx(pad_difference(cycle), abs=1e-6)
                assert (tpa + tpb) / 2 == pytest.approx(0.4 * VDD, abs=1e-6)


# Deck text
@pytest.mark.parametrize("name", [
    "pattern", "power", "testmode",
    "read",
])
def test_params_name_earlier_measures(name):
    defined = set()
    for measure, text in measures_of(BUILDS[name]()).items():
        if text.startswith("param="):
            names = set(re.findall(r"(?<![\w.])[A-Za-z_]\w*", text[len("param="):])) - {"min", "max", "abs", "vdd"}
            assert names <= defined, f"{measure} names {sorted(names - defined)}, not measured before it"
        defined.add(measure)


@pytest.mark.parametrize("name", sorted(BUILDS))
def test_every_measure_has_its_own_window(name):
    for measure, text in measures_of(BUILDS[name]()).items():
        if text.startswith("param="):
            continue
        if " when " in f" {text} ":
            assert "from=" in text and "to=" in text, f"{measure} looks for an edge with no end"
            assert "td=" not in text, measure
        elif text.split()[0] in ("min", "max", "avg", "pp"):
            assert "from=" in text and "to=" in text, measure
        else:
            assert re.search(r"\bat=", text), measure


def test_committed_decks_are_current(tmp_path):
    subprocess.run([sys.executable, str(REPOSITORY / "scripts" / "column_benches.py"), str(tmp_path)], check=True)
    for name in BUILDS:
        assert (tmp_path / f"{name}.sp").read_text() == (REPOSITORY / "benches" / f"{name}.sp").read_text(), f"benches/{name}.sp is stale"
