import re
from pathlib import Path

import pytest

LATCH_DECK = Path(__file__).resolve().parents[1] / "benches" / "latch.sp"
VDD = 1.2
WORDLINES = " ".join(f"WL{row}" for row in range(16))
LOGIC = """.subckt {name} X A VDD VSS
BX X VSS v = v(VDD) * 0.5 * (1 + tanh((v(A) - 0.5 * v(VDD)) / 0.3))
.ends {name}
"""


def latch_cells(resolve_ps=180.0, peak=0.27, offset=0.0, fires=True, top=1.0, stay=0.0):
    """Stand-ins for the cells that the latch deck instantiates.

    A timer in the core climbs 1 mV a ps once SAE is above half of VDD, and OUT reaches half of
    VDD when it has climbed resolve_ps, on the side of SL - SLB - offset. OUTB, the losing side,
    lifts to peak on the way and ends at stay times VDD, and the winner ends at top times VDD.
    """
    holders = "".join(f"C{node} {node} VSS 10f\nR{node} {node} VSS 1e12\n" for node in ("SL", "SLB", "BL", "BLB"))
    swing = f"{int(fires)} * 0.5 * (1 + tanh((v(timer) - {resolve_ps / 1000}) / 0.02))"
    # flat at its peak from a sixth of the resolve time to 60% of it, wide enough for the time steps
    bump = (f"{int(fires)} * {peak} * 0.5 * (tanh((v(timer) - {resolve_ps / 6000:.4f}) / 0.01)"
            f" - tanh((v(timer) - {resolve_ps * 0.6 / 1000:.4f}) / 0.01))")
    return [
        f".param vdd={VDD}",
        ".subckt cparasitic a b c=1f", "C1 a b {c}", ".ends cparasitic",
        LOGIC.format(name="sg13g2_buf_4"), LOGIC.format(name="sg13g2_buf_8"),
        ".subckt clamp_bias IBIAS VCLAMP VDD VSS", "RB IBIAS VSS 60k", "RC VCLAMP VSS 1meg", ".ends clamp_bias",
        f".subckt other_columns {WORDLINES} VCLAMP RST WRS DO PRE_N SAE TME TPA TPB VDD VSS", "C1 SAE VSS 200f",
        ".ends other_columns",
        f".subckt column_core {WORDLINES} VCLAMP SAE PRE_N RST WRS D TME TPA TPB OUT OUTB VDD VSS",
        holders.rstrip(),
        "CT timer VSS 1p", "RT timer VSS 1e12",
        "BT VSS timer I = 1e-3 * 0.5 * (1 + tanh((v(SAE) - 0.5 * v(VDD)) / 0.01))",
        f"BDEC dec VSS v = tanh((v(SL) - v(SLB) - {offset}) / 1e-4)",
        f"BSWING swing VSS v = {swing}",
        f"BOUT OUT VSS v = v(VDD) * v(swing) * ({top} * 0.5 * (1 + v(dec)) + {stay} * 0.5 * (1 - v(dec)))",
        f"BOUTB OUTB VSS v = v(VDD) * v(swing) * ({top} * 0.5 * (1 - v(dec)) + {stay} * 0.5 * (1 + v(dec))) + {bump}",
        ".ends column_core",
    ]


def latch_deck(cells, replace=None):
    """The committed latch deck on stand-in cells, its includes left out."""
    lines = LATCH_DECK.read_text().splitlines()
    body = [line for line in lines[1:] if not line.lower().startswith(".include")]
    if replace:
        body = [replace.get(line.split()[0], line) if line.strip() else line for line in body]
    return "\n".join([lines[0], *cells, *body]) + "\n"


@pytest.mark.parametrize("resolve_ps, peak", [(180.0, 0.27), (430.0, 0.084), (1150.0, 0.5)])
def test_latch_known_answer(ngspice, resolve_ps, peak):
    result = ngspice(latch_deck(latch_cells(resolve_ps, peak)))
    assert not result.errors
    assert result["sae_half"] == pytest.approx(0.25e-9, abs=1e-12)
    assert result["resolve_ps"] == pytest.approx(resolve_ps, abs=1.0)
    assert result["loser_peak_pct"] == pytest.approx(100 * peak / VDD, abs=0.05)
    assert result["wrong_end"] == 0


def test_latch_slow_finish_counted(ngspice):
    # OUT ends at 85% of VDD and OUTB at 15%, so both ends count while the edge is still timed.
    # OUT crosses half of VDD where its swing reaches 0.5 / 0.85, 3.6 ps after the swing's middle.
    result = ngspice(latch_deck(latch_cells(300.0, 0.27, top=0.85, stay=0.15)))
    assert result["resolve_ps"] == pytest.approx(303.6, abs=1.0)
    assert result["wrong_end"] == 2
    assert result["loser_peak_pct"] == pytest.approx(22.5, abs=0.05)


def test_latch_that_never_fires_fails(ngspice):
    result = ngspice(latch_deck(latch_cells(fires=False)))
    assert result.get("resolve_ps") is None
    # OUT never reaches 90% of VDD, and OUTB rightly stays low
    assert result["wrong_end"] == 1
    assert result["loser_peak_pct"] == pytest.approx(0.0, abs=0.01)


def test_latch_without_sae_edge_fails(ngspice):
    result = ngspice(latch_deck(latch_cells(), {"VSAE": "VSAE sae_src 0 dc 0"}))
    assert result.get("sae_half") is None
    assert result.get("resolve_ps") is None
    assert result["wrong_end"] == 1


def test_latch_wrong_decision_counted(ngspice):
    # an offset of 30 mV against the 20 mV start decides 0
    result = ngspice(latch_deck(latch_cells(offset=0.030)))
    assert result.get("resolve_ps") is None
    assert result["wrong_end"] == 2
    assert result["loser_peak_pct"] == pytest.approx(100.0, abs=0.05)


def test_latch_offset_under_the_start_decides_right(ngspice):
    result = ngspice(latch_deck(latch_cells(250.0, offset=0.015)))
    assert result["resolve_ps"] == pytest.approx(250.0, abs=1.0)
    assert result["wrong_end"] == 0


def test_latch_start():
    text = LATCH_DECK.read_text()
    starts = dict(re.findall(r"v\(xcore\.(sl|slb)\)=\{([^}]*)\}", text))
    evaluated = {node: eval(level, {"__builtins__": {}}, {"vdd": VDD}) for node, level in starts.items()}
    assert evaluated["sl"] - evaluated["slb"] == pytest.approx(0.020)
    assert re.search(r"^XBSAE sae sae_src vdd 0 sg13g2_buf_8$", text, re.M)
    assert re.search(r"^RTPA tp tpa 50$", text, re.M) and re.search(r"^RTPB tp tpb 50$", text, re.M)
