#!/usr/bin/env python3
"""Bitcell sizing sweep, written to doc/bitcell_sweep.md.

Each candidate is a parameterised copy of the 6T bitcell. Its bitline is held by a copy of the
column's clamp (W = 2 um, L = 1 um) whose gate is the project's clamp_bias, so the bitline sits at
V_BL for that cell's own current. The sweep reports the read SNM with both bitlines at that level,
I_cell, the DC write margin and the time left in the wordline pulse after a write has flipped the
cell.
"""

import datetime
import os
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from spice_log import SimulationError, check_run, read_measures

ROOT = Path(__file__).resolve().parent.parent
OUTPUT = ROOT / "doc" / "bitcell_sweep.md"
WORKDIR = ROOT / "build" / "bitcell_sweep"

PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
NGSPICE_DIR = PDK_ROOT / "ihp-sg13g2" / "libs.tech" / "ngspice"
STDCELL_SPICE = PDK_ROOT / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"
CLAMP_BIAS = ROOT / "circuits" / "clamp_bias.sp"
WRITE_DRIVER = ROOT / "circuits" / "write_driver.sp"
ROW_DECODER = ROOT / "circuits" / "row_decoder.sp"

# signoff corners: name, process, vdd, temperature, passives
CORNERS = [
    ("tt_1v20_27C", "tt", 1.20, 27, "typ"),
    ("ss_1v08_m40C", "ss", 1.08, -40, "wcs"),
    ("ff_1v32_125C", "ff", 1.32, 125, "bcs"),
    ("sf_1v08_m40C", "sf", 1.08, -40, "typ"),
    ("fs_1v08_125C", "fs", 1.08, 125, "typ"),
]

# candidates: pull-down W, pull-up W and L, access W and L (um); pull-down L is 0.13 um
CANDIDATES = [
    ("first cut", 0.6, 0.3, 0.13, 0.3, 0.16),
    ("short access", 1.6, 0.2, 0.13, 0.15, 0.13),
    ("long access, strong pull-down", 2.0, 0.15, 0.36, 0.15, 0.8),
    ("long access, long pull-up", 1.5, 0.15, 0.35, 0.15, 0.6),
    ("chosen", 0.7, 0.15, 0.27, 0.15, 0.7),
    ("chosen, shorter pull-up", 0.7, 0.15, 0.25, 0.15, 0.7),
    ("chosen, longer pull-up", 0.7, 0.15, 0.30, 0.15, 0.7),
    ("chosen, shorter access", 0.8, 0.15, 0.25, 0.15, 0.65),
]

HOLD_FRACTIONS = [0.32, 0.36, 0.40]
CHOSEN = 4             # index of the sizes in circuits/bitcell.sp

BITLINE_C = "30f"      # bitline of the column
LATCH_NODE_C = "22f"   # latch node behind each clamp
RESTORE_LEVEL = 0.45   # bitlines at wordline rise, from the snm bench
WORDLINE_C = "40f"     # 32 access gates of sixteen columns and wire
STROBE_C = "6f"        # WRS, RST and WLE wire across sixteen columns
UNSELECTED = " ".join(f"nc{row}" for row in range(15))
JOBS = 1


def junctions(width_um):
    area = width_um * 0.34
    perimeter = 2 * (width_um + 0.34)
    return f"as={area:.4g}p ad={area:.4g}p ps={perimeter:.4g}u pd={perimeter:.4g}u"


def cell_subckt(pull_down, pull_up_w, pull_up_l, access_w, access_l):
    return f"""
.subckt cell BL BLB WL VDD VSS
XMDL Q QB VSS VSS sg13_lv_nmos w={pull_down}u l=0.13u ng=1 {junctions(pull_down)}
XMDR QB Q VSS VSS sg13_lv_nmos w={pull_down}u l=0.13u ng=1 {junctions(pull_down)}
XMUL Q QB VDD VDD sg13_lv_pmos w={pull_up_w}u l={pull_up_l}u ng=1 {junctions(pull_up_w)}
XMUR QB Q VDD VDD sg13_lv_pmos w={pull_up_w}u l={pull_up_l}u ng=1 {junctions(pull_up_w)}
XMAL BL WL Q VSS sg13_lv_nmos w={access_w}u l={access_l}u ng=1 {junctions(access_w)}
XMAR BLB WL QB VSS sg13_lv_nmos w={access_w}u l={access_l}u ng=1 {junctions(access_w)}
XCQ Q VSS cparasitic c=0.3f
XCQB QB VSS cparasitic c=0.3f
.ends cell
"""


def header(process, vdd, temp, passives):
    return f"""* bitcell sweep
.lib {NGSPICE_DIR}/models/cornerMOSlv.lib mos_{process}
.lib {NGSPICE_DIR}/models/cornerRES.lib res_{passives}
.lib {NGSPICE_DIR}/models/cornerCAP.lib cap_{passives}
.include {CLAMP_BIAS}
.include {WRITE_DRIVER}
.include {ROW_DECODER}
.include {STDCELL_SPICE}
.temp {temp}
.param vdd={vdd}
.options reltol=1e-4 method=gear
VDD vdd 0 {{vdd}}
IBIAS vdd ibias 10u
RIBIAS vdd ibias 10meg
CIBIAS vdd ibias 1p
XBIAS ibias vclamp vdd 0 clamp_bias
"""


def read_deck(corner, sizes, hold_fraction=None):
    """V_BL and I_cell from a read through a clamp, then the butterfly at V_BL and the DC write margin.

    With hold_fraction the butterfly is taken with both bitlines at that fraction of VDD instead.
    """
    _, process, vdd, temp, passives = corner
    hold = "$&v_bl" if hold_fraction is None else f"{hold_fraction * vdd:.4f}"
    return header(process, vdd, temp, passives) + cell_subckt(*sizes) + f"""
* read: row open from the start, BL through a clamp, BLB floating on its own clamp
VWL wl 0 {{vdd}}
VSENSE clamp_source bl 0
XCLAMP vdd vclamp clamp_source 0 sg13_lv_nmos w=2u l=1u ng=1 {junctions(2)}
XCLAMPB vdd vclamp blb 0 sg13_lv_nmos w=2u l=1u ng=1 {junctions(2)}
CBL bl 0 {BITLINE_C}
CBLB blb 0 {BITLINE_C}
XREAD bl blb wl vdd 0 cell
.ic v(xread.q)=0 v(xread.qb)={{vdd}} v(bl)={RESTORE_LEVEL} v(blb)={RESTORE_LEVEL}

* butterfly cells, bitlines held at V_BL
VHOLD hold 0 dc 0
XFORCEQ hold hold wl vdd 0 cell
XFORCEQB hold hold wl vdd 0 cell
VSHIFT shift 0 dc 0
EFORCEQ xforceq.q shift xforceq.qb 0 1
EFORCEQB xforceqb.qb shift_n xforceqb.q 0 1
ESHIFTN shift_n 0 shift 0 -1

* write margin: Q with BL at VSS and QB held at VSS, against the trip point of the other inverter
XWRITE 0 write_blb wl vdd 0 cell
VWRITEQB xwrite.qb 0 0
VOFF off 0 0
XTRIP trip_bl trip_blb off vdd 0 cell
ETRIP xtrip.q 0 xtrip.qb 0 1

.control
tran 10p 3n
meas tran v_bl find v(bl) at=3n
meas tran i_sense find i(vsense) at=3n
meas tran q_write find v(xwrite.q) at=3n
meas tran v_trip find v(xtrip.qb) at=3n
let i_cell = i_sense
echo "i_cell = $&i_cell"
alter vhold dc = {hold}
dc vshift {0.0005 - vdd} {vdd} 2m
let gap = v(xforceq.q) - v(xforceqb.q)
let points = length(gap)
let k = 1
let crossings = 0
let lobe = 0
let lobe_closed = 0
let lobe_first = 0
while k < points
  if gap[k - 1] * gap[k] < 0
    let crossings = crossings + 1
    if crossings = 2
      let lobe_first = lobe
    end
    let lobe_closed = lobe
    let lobe = 0
  else
    if crossings > 0 & abs(gap[k]) > lobe
      let lobe = abs(gap[k])
    end
  end
  let k = k + 1
end
let snm = 0
if crossings > 2
  let snm = min(lobe_first, lobe_closed)
end
echo "snm = $&snm"
echo "crossings = $&crossings"
.endc
.end
"""


def write_deck(corner, sizes):
    """A write of 0 into a cell holding 1, timed as in the sequencer's wordline window."""
    _, process, vdd, temp, passives = corner
    return header(process, vdd, temp, passives) + cell_subckt(*sizes) + f"""
* wordline window tap c to tap d, two sg13g2_dlygate4sd3_1, gated into WLE and WRS as in the sequencer
VTAP tap_c 0 pwl(0 0 0.2n 0 0.3n {{vdd}})
XD1 tap_d1 tap_c vdd 0 sg13g2_dlygate4sd3_1
XD2 tap_d tap_d1 vdd 0 sg13g2_dlygate4sd3_1
XWIN window_n tap_d tap_c vdd 0 sg13g2_nand2b_1
XWE wordline_enable 0 window_n vdd 0 sg13g2_nor2_1
XWS write_strobe window_n 0 vdd 0 sg13g2_nor2_1

* wordline 15 through the row decoder, as in the macro
* The pull-down's gate lags WRS by the local decode, so a wordline straight from WLE would open
* earlier against it than the decoder lets it.
XBWLE wle wordline_enable vdd 0 sg13g2_buf_4
XCWLE wle 0 cparasitic c={STROBE_C}
VHI hi 0 {{vdd}}
XDEC hi hi hi hi wle {UNSELECTED} wl vdd 0 row_decoder
XCWL wl 0 cparasitic c={WORDLINE_C}

* write driver with D low, so WRS turns on PDL; RST is over before the window
XBWRS wrs write_strobe vdd 0 sg13g2_buf_2
XBRST rst 0 vdd 0 sg13g2_buf_2
XBD d 0 vdd 0 sg13g2_buf_2
XBTME tme 0 vdd 0 sg13g2_buf_2
VTPA tpa 0 {{0.4*vdd}}
VTPB tpb 0 {{0.4*vdd}}
XWD bl blb rst wrs d tme tpa tpb vdd 0 write_driver

* the other fifteen columns on RST and WRS, as one write driver with m=15 writing the opposite bit
* Their bitlines and pads sit at VSS, so their pull-downs and test gates carry gate charge only.
XBDO do vdd vdd 0 sg13g2_buf_2
XOWD 0 0 rst wrs do 0 0 0 vdd 0 write_driver m=15
XCWRS wrs 0 cparasitic c={STROBE_C}
XCRST rst 0 cparasitic c={STROBE_C}

* both bitlines restored before the window; BLB floats on its clamp, whose latch node is at VDD
XCLAMPL latch vclamp bl 0 sg13_lv_nmos w=2u l=1u ng=1 {junctions(2)}
XCLAMPR latch_b vclamp blb 0 sg13_lv_nmos w=2u l=1u ng=1 {junctions(2)}
CLATCH latch 0 {LATCH_NODE_C}
CLATCHB latch_b 0 {LATCH_NODE_C}
CBL bl 0 {BITLINE_C}
CBLB blb 0 {BITLINE_C}
XWRITE bl blb wl vdd 0 cell
.ic v(xwrite.q)={{vdd}} v(xwrite.qb)=0 v(bl)={RESTORE_LEVEL} v(blb)={RESTORE_LEVEL} v(latch)={{vdd}} v(latch_b)={{vdd}}

.control
tran 5p 4n
meas tran wl_rise when v(wl)={vdd / 2:.4g} rise=1
meas tran wl_fall when v(wl)={vdd / 2:.4g} fall=1
meas tran q_end find v(xwrite.q) at=4n
meas tran pdl_peak max v(xwd.pdl) from=0 to=4n
meas tran pdr_peak max v(xwd.pdr) from=0 to=4n
meas tran flip when v(xwrite.q)=v(xwrite.qb) cross=1
.endc
.end
"""


def run_ngspice(workdir, name, deck):
    path = workdir / f"{name}.sp"
    path.write_text(deck)
    env = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(PDK_ROOT))
    result = subprocess.run(["ngspice", "-b", path.name], cwd=workdir, env=env, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (workdir / f"{name}.log").write_text(log)
    check_run(result.returncode, log, name)
    return log


def butterfly(log, tag):
    values = read_measures(log, ["v_bl", "i_cell", "snm", "crossings", "q_write", "v_trip"], tag)
    if values["crossings"] < 1:
        raise SimulationError(f"butterfly of {tag} has no crossing")
    return values


def evaluate(job):
    workdir, index, sizes, corner = job
    tag = f"c{index}_{corner[0]}"
    read = butterfly(run_ngspice(workdir, f"read_{tag}", read_deck(corner, sizes)), f"read_{tag}")
    write = read_measures(run_ngspice(workdir, f"write_{tag}", write_deck(corner, sizes)),
                          ["wl_rise", "wl_fall", "q_end", "pdl_peak", "pdr_peak", "flip"], f"write_{tag}",
                          optional=("flip",))
    vdd = corner[2]
    if write["pdl_peak"] < 0.9 * vdd or write["pdr_peak"] > 0.1 * vdd:
        raise SimulationError(f"write_{tag}: the write driver's decode did not turn on PDL alone "
                              f"(PDL peak {write['pdl_peak']:.3f} V, PDR peak {write['pdr_peak']:.3f} V)")
    flip = write["flip"]
    written = write["q_end"] < 0.1 * vdd
    spare = (write["wl_fall"] - flip) * 1e9 if (written and flip is not None and flip > write["wl_rise"]) else None
    return {
        "v_bl": read["v_bl"],
        "i_cell": read["i_cell"] * 1e6,
        "snm": read["snm"] * 1e3,
        "write_margin": (read["v_trip"] - read["q_write"]) * 1e3,
        "window": (write["wl_fall"] - write["wl_rise"]) * 1e9,
        "spare": spare,
    }


def held_snm(job):
    workdir, fraction, corner = job
    tag = f"hold{round(fraction * 100)}_{corner[0]}"
    log = run_ngspice(workdir, tag, read_deck(corner, CANDIDATES[CHOSEN][1:], fraction))
    return butterfly(log, tag)["snm"] * 1e3


def main():
    shutil.rmtree(WORKDIR, ignore_errors=True)
    WORKDIR.mkdir(parents=True)
    (WORKDIR / ".spiceinit").write_text((NGSPICE_DIR / ".spiceinit").read_text() + "\nset num_threads=1\n")
    results = {}
    held = {}
    jobs = [(WORKDIR, index, candidate[1:], corner)
            for index, candidate in enumerate(CANDIDATES) for corner in CORNERS]
    hold_jobs = [(WORKDIR, fraction, corner) for fraction in HOLD_FRACTIONS for corner in CORNERS]
    with ThreadPoolExecutor(JOBS) as pool:
        for job, result in zip(jobs, pool.map(evaluate, jobs)):
            results[(job[1], job[3][0])] = result
        for job, result in zip(hold_jobs, pool.map(held_snm, hold_jobs)):
            held[(job[1], job[2][0])] = result

    lines = [
        "# Bitcell sizing sweep",
        "",
        f"Made on {datetime.date.today().isoformat()} by `python3 scripts/bitcell_sweep.py` (one of the three "
        "scripts of `make tables`). Each candidate's bitline is held by a copy of the column's clamp, biased "
        "by the project's clamp_bias, so V_BL is the level at that cell's own current. SNM is the read "
        "butterfly with both bitlines at that V_BL. The DC write margin is the trip point of the unloaded "
        "inverter less the level the access pulls Q to with BL at VSS and QB at VSS.",
        "",
        "The write spare is the time from the flip to the fall of the wordline, which circuits/row_decoder.sp "
        "opens for the window of two sg13g2_dlygate4sd3_1, with the other bitline restored to "
        f"{RESTORE_LEVEL} V and floating on its clamp. A dash marks a write that failed. The write goes "
        "through circuits/write_driver.sp, the write driver with local decode. WRS comes from the "
        "sequencer's gates and sg13g2_buf_2 over the wordline window and D is low, so the driver's own "
        "decode turns on PDL alone, and the other fifteen columns load RST and WRS as one more write "
        f"driver with m = 15 and {STROBE_C[:-1]} fF of wire on each strobe.",
        "",
        "The sweep does not build the column from its blocks. Each bitline is a lumped "
        f"{BITLINE_C[:-1]} fF, which stands for the column's C_BL with its wire, each latch node a lumped "
        f"{LATCH_NODE_C[:-1]} fF and the wordline a lumped {WORDLINE_C[:-1]} fF, and the write driver's "
        "own load on the bitlines comes on top of these. Each storage node carries 0.3 fF of wire.",
        "",
        "Sizes are W/L in um, pull-down L 0.13 um.",
        "",
        "| Candidate | Pull-down W | Pull-up | Access | Corner | V_BL (V) | I_cell (uA) | SNM (mV) "
        "| DC write margin (mV) | Window (ns) | Write spare (ns) |",
        "|---|---|---|---|---|---|---|---|---|---|---|",
    ]
    for index, (name, pull_down, pull_up_w, pull_up_l, access_w, access_l) in enumerate(CANDIDATES):
        for corner in CORNERS:
            r = results[(index, corner[0])]
            spare = "-" if r["spare"] is None else f"{r['spare']:.2f}"
            lines.append(
                f"| {name} | {pull_down} | {pull_up_w}/{pull_up_l} | {access_w}/{access_l} | {corner[0]} "
                f"| {r['v_bl']:.3f} | {r['i_cell']:.1f} | {r['snm']:.0f} | {r['write_margin']:.0f} "
                f"| {r['window']:.2f} | {spare} |")
    lines += [
        "",
        f"## {CANDIDATES[CHOSEN][0].capitalize()} sizes with the bitlines held at a fixed level",
        "",
        "SNM in mV with both bitlines held at a fraction of VDD, in place of the clamp level.",
        "",
        "| Bitlines | " + " | ".join(corner[0] for corner in CORNERS) + " |",
        "|---|" + "---|" * len(CORNERS),
    ]
    for fraction in HOLD_FRACTIONS:
        lines.append(f"| {fraction:.2f} VDD | "
                     + " | ".join(f"{held[(fraction, corner[0])]:.0f}" for corner in CORNERS) + " |")
    OUTPUT.write_text("\n".join(lines) + "\n")
    print(f"wrote {OUTPUT}")


if __name__ == "__main__":
    try:
        main()
    except SimulationError as error:
        sys.exit(str(error))
