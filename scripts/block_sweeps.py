#!/usr/bin/env python3
"""Sizing sweeps of the write driver and the row decoder, written to doc/block_sweeps.md."""

import datetime
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from spice_log import SimulationError, check_run, read_measures

ROOT = Path(__file__).resolve().parent.parent
CIRCUITS = ROOT / "circuits"
OUTPUT = ROOT / "doc" / "block_sweeps.md"
WORKDIR = ROOT / "build" / "block_sweeps"
BITCELL = WORKDIR / "bitcell.sp"

PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
NGSPICE_DIR = PDK_ROOT / "ihp-sg13g2" / "libs.tech" / "ngspice"
MODELS = NGSPICE_DIR / "models"
STDCELL = PDK_ROOT / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"

# signoff corners: name, process, vdd, temperature, passives
CORNERS = [
    ("tt_1v20_27C", "tt", 1.20, 27, "typ"),
    ("ss_1v08_m40C", "ss", 1.08, -40, "wcs"),
    ("ff_1v32_125C", "ff", 1.32, 125, "bcs"),
    ("sf_1v08_m40C", "sf", 1.08, -40, "typ"),
    ("fs_1v08_125C", "fs", 1.08, 125, "typ"),
]
SLOW = CORNERS[1]
WORKERS = 1

# test gate NMOS candidates (W um, L um, fingers), each with the 1 um PMOS beside it
GATE_CANDIDATES = [(2, 0.13, 1), (1, 1, 1), (2, 1, 1), (3, 1, 2), (4, 1, 2), (8, 1, 2)]
GATE_CHOSEN = (3, 1, 2)
CLAMP_CURRENTS = [3e-6, 12e-6]

PULL_DOWN_WIDTHS = [1, 1.5, 2, 3]

# decoder variants: (label, WLE next to the NAND3 output, NAND3 PMOS, NAND3 NMOS, driver PMOS, driver NMOS)
DECODER_VARIANTS = [
    ("WLE at the bottom of the stack", False, 1.0, 1.6, 3, 2),
    ("smaller NAND3, weaker driver NMOS", True, 0.8, 1.2, 3, 1.5),
    ("smaller NAND3, larger driver", True, 0.8, 1.2, 4, 2),
    ("smaller NAND3 PMOS, weaker driver NMOS", True, 0.8, 1.6, 3, 1.5),
    ("weaker NAND3 pull-down, smaller driver", True, 1.0, 1.2, 2.5, 1.5),
]

# decoder testbench: one clock every 4 ns, rows registered at each edge
DECODER_ROWS = [0, 15, 5, 10, 15, 0, 6, 9, 9]
DECODER_PULSES = {4: 15, 5: 0, 6: 6, 7: 9, 8: 9}   # edge -> row selected by a WLE pulse after it
DECODER_PERIOD = 4.0
DECODER_FIRST = 1.0
WLE_DELAY = 1.2
WLE_WIDTH = 1.0
ACCESS_RATE = 100e6

# wire estimates
# The drawn blocks' schematics carry no wire, so the decks add it here. The column's nets take the
# drawn core's extracted figures, the shared controls an estimate for sixteen columns.
BITLINE_WIRE = 12.8e-15
LATCH_WIRE = 10e-15          # each latch node, the precharge's share included
LATCH_COUPLING = 1.9e-15     # between SL and SLB
STORAGE_WIRE = 0.3e-15       # each storage node of a cell
STROBE_WIRE = 6e-15          # RST, WRS, WLE and PRE_N across the sixteen columns


# Helpers

def junctions(width, fingers=1):
    """The kit's own junction geometry for a device of the given total width and finger count."""
    finger = width / fingers
    if fingers % 2:
        inner = (fingers - 1) / 2
        area = finger * (0.34 + inner * 0.38)
        perimeter = 2 * (finger * (inner + 1) + 0.34 + inner * 0.38)
        return f"as={area:.4g}p ad={area:.4g}p ps={perimeter:.4g}u pd={perimeter:.4g}u"
    extra = (fingers - 2) / 2
    source_area = finger * (0.68 + extra * 0.38)
    drain_area = finger * 0.38 / 2 * fingers
    source_perimeter = 2 * (finger * (2 + extra) + 0.68 + extra * 0.38)
    drain_perimeter = (finger + 0.38) * fingers
    return (f"as={source_area:.4g}p ad={drain_area:.4g}p "
            f"ps={source_perimeter:.4g}u pd={drain_perimeter:.4g}u")


def header(corner):
    _, process, vdd, temperature, passives = corner
    return "\n".join([
        f".lib {MODELS / 'cornerMOSlv.lib'} mos_{process}",
        f".lib {MODELS / 'cornerRES.lib'} res_{passives}",
        f".lib {MODELS / 'cornerCAP.lib'} cap_{passives}",
        f".temp {temperature}",
        f".param vdd={vdd}",
        ".option reltol=1e-4 method=gear",
    ])


def run_ngspice(workdir, name, deck):
    path = workdir / f"{name}.sp"
    path.write_text(deck)
    env = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(PDK_ROOT))
    result = subprocess.run(["ngspice", "-b", path.name], cwd=workdir, env=env, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (workdir / f"{name}.log").write_text(log)
    check_run(result.returncode, log, name)
    return log


def parallel(function, jobs):
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        return list(pool.map(lambda job: function(*job), jobs))


def pwl(points):
    return "pwl(" + " ".join(f"{time:.3f}n {level}" for time, level in points) + ")"


def device_size(text, device):
    """(W, L) in um of one device line of a netlist."""
    match = re.search(rf"^{device}\s.*?\sw=(\S+?)u\s+l=(\S+?)u\s", text, re.IGNORECASE | re.MULTILINE)
    if not match:
        raise SimulationError(f"{device} with W and L in um not found")
    try:
        return float(match.group(1)), float(match.group(2))
    except ValueError:
        raise SimulationError(f"size of {device} is not a number: w={match.group(1)}u l={match.group(2)}u") from None


def other_access_gates(wordline, left, right, suffix=""):
    """The access gates that the other fifteen columns put on one wordline, as two devices of fifteen fingers."""
    width, length = device_size((CIRCUITS / "bitcell.sp").read_text(), "XMAL")
    device = f"sg13_lv_nmos w={15 * width:g}u l={length:g}u ng=15 {junctions(15 * width, 15)}"
    return [f"XOA{suffix} {left} {wordline} 0 0 {device}", f"XOB{suffix} {right} {wordline} qh 0 {device}"]


def femto(value):
    return f"{value * 1e15:g}f"


def write_bitcell():
    """circuits/bitcell.sp with the storage-node wire, as every deck here includes it."""
    text = (CIRCUITS / "bitcell.sp").read_text()
    wire = (f"XCQ Q VSS cparasitic c={femto(STORAGE_WIRE)}\n"
            f"XCQB QB VSS cparasitic c={femto(STORAGE_WIRE)}\n.ends bitcell")
    text, count = re.subn(r"^\.ends bitcell\b", wire, text, flags=re.MULTILINE)
    if count != 1:
        raise SimulationError("end of the bitcell not found in circuits/bitcell.sp")
    BITCELL.write_text(text)


def column_lines(cells, wordline="0"):
    """Sixteen bitcells, the bitline and latch-node wire, sense amplifier and clamp bias of one column."""
    lines = [f"XCELL{row} bl blb {cells.get(row, wordline)} vdd 0 bitcell" for row in range(16)]
    return lines + [
        f"XCWBL bl 0 cparasitic c={femto(BITLINE_WIRE)}",
        f"XCWBLB blb 0 cparasitic c={femto(BITLINE_WIRE)}",
        f"XCWSL sl 0 cparasitic c={femto(LATCH_WIRE)}",
        f"XCWSLB slb 0 cparasitic c={femto(LATCH_WIRE)}",
        f"XCWSLX sl slb cparasitic c={femto(LATCH_COUPLING)}",
        "IBIAS vdd ibias 10u",
        "XBIAS ibias vclamp vdd 0 clamp_bias",
        "XSA bl blb sl slb vclamp 0 vdd out outb vdd 0 sense_amp",
    ]


def column_includes(driver_file):
    return ([f".include {BITCELL}"]
            + [f".include {CIRCUITS / name}" for name in ("precharge.sp", "sense_amp.sp", "clamp_bias.sp")]
            + [f".include {driver_file}", f".include {STDCELL}"])


def strobe_lines(rst, wrs, data):
    """RST and WRS through the sequencer's sg13g2_buf_2 drivers, and this column's data bit.

    The other fifteen columns load both strobes as one write_driver instance with m=15, so RST and
    WRS see their RSTB inverters and write-select NAND gates with the decode behind them. Those
    columns take the opposite data bit, and their bitlines and pads sit at VSS, so their pull-downs
    and test gates carry gate charge only.
    """
    other = "vdd" if data == "0" else "0"
    return [
        f"XBRST rst {rst} vdd 0 sg13g2_buf_2",
        f"XBWRS wrs {wrs} vdd 0 sg13g2_buf_2",
        f"XBD d {data} vdd 0 sg13g2_buf_2",
        f"XBDO do {other} vdd 0 sg13g2_buf_2",
        "XBTME tme 0 vdd 0 sg13g2_buf_2",
        f"XCRST rst 0 cparasitic c={femto(STROBE_WIRE)}",
        f"XCWRS wrs 0 cparasitic c={femto(STROBE_WIRE)}",
        "XOWD 0 0 rst wrs do 0 0 0 vdd 0 write_driver m=15",
    ]


# Test gates

def gate_deck(corner):
    lines = ["* test gate resistance and clamp conductance", header(corner),
             "VDD vdd 0 {vdd}", "VTME tme 0 {vdd}", "VBL bl 0 {0.4*vdd}"]
    for index, (width, length, fingers) in enumerate(GATE_CANDIDATES):
        lines += [
            f"VP{index} p{index} 0 {{0.4*vdd+1m}}",
            f"XN{index} bl tme p{index} 0 sg13_lv_nmos w={width:g}u l={length:g}u ng={fingers} {junctions(width, fingers)}",
            f"XP{index} bl 0 p{index} vdd sg13_lv_pmos w=1u l=0.13u ng=1 {junctions(1)}",
        ]
    # clamp with its source at V_BL, gate swept
    lines += [
        "VG g 0 0.9", "VS1 s1 0 {0.4*vdd}",
        f"XC1 vdd g s1 0 sg13_lv_nmos w=2u l=1u ng=1 {junctions(2)}",
    ]
    lines += [".control", "op"]
    for index in range(len(GATE_CANDIDATES)):
        lines += [f"let r{index} = i(VP{index})", f"echo r{index} = $&r{index}"]
    lines += ["dc VG 0.5 1.3 0.001", "wrdata clamp.dat i(VS1)", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def gate_sweep(workdir):
    rows = {}
    for corner in CORNERS:
        folder = workdir / f"gate_{corner[0]}"
        folder.mkdir()
        shutil.copy(workdir / ".spiceinit", folder)
        log = run_ngspice(folder, "gate", gate_deck(corner))
        values = read_measures(log, [f"r{index}" for index in range(len(GATE_CANDIDATES))], "gate")
        resistance = [abs(1e-3 / values[f"r{index}"]) for index in range(len(GATE_CANDIDATES))]
        data = np.loadtxt(folder / "clamp.dat")
        gate, current = data[:, 0], data[:, 1]
        gm = np.gradient(current, gate)
        clamp = []
        for target in CLAMP_CURRENTS:
            if not current[0] < target < current[-1]:
                raise SimulationError(f"clamp current {target:g} A not reached at {corner[0]}")
            clamp.append(1 / float(np.interp(np.interp(target, current, gate), gate, gm)))
        rows[corner[0]] = (resistance, clamp)
    return rows


def gate_capacitance(workdir):
    """Off-state capacitance that each candidate gate adds to the bitline at tt, V_BL on both sides."""
    corner = CORNERS[0]
    result = []
    for index, (width, length, fingers) in enumerate(GATE_CANDIDATES):
        deck = "\n".join([
            "* test gate off capacitance", header(corner), "VDD vdd 0 {vdd}", "VTP tp 0 {0.4*vdd}",
            "VBL bl 0 dc {0.4*vdd} ac 1",
            f"XN bl 0 tp 0 sg13_lv_nmos w={width:g}u l={length:g}u ng={fingers} {junctions(width, fingers)}",
            f"XP bl vdd tp vdd sg13_lv_pmos w=1u l=0.13u ng=1 {junctions(1)}",
            ".control", "ac lin 1 100meg 100meg", "let cap = -imag(i(VBL))/(2*pi*1e8)", "echo cap = $&cap", ".endc", ".end",
        ]) + "\n"
        log = run_ngspice(workdir, f"gate_cap_{index}", deck)
        result.append(read_measures(log, ["cap"], "gate_cap")["cap"])
    return result


# Write driver in the column

def driver_variant(workdir, width):
    """circuits/write_driver.sp with both pull-downs, XMPDL and XMPDR, set to the given width."""
    text = (CIRCUITS / "write_driver.sp").read_text()
    device = f"sg13_lv_nmos w={width:g}u l=0.13u ng=2 {junctions(width, 2)}"
    text, count = re.subn(r"^(XMPD[LR] \S+ \S+ \S+ \S+) sg13_lv_nmos .*$", rf"\1 {device}", text, flags=re.MULTILINE)
    if count != 2:
        raise SimulationError("pull-downs XMPDL and XMPDR not found in circuits/write_driver.sp")
    path = workdir / f"write_driver_{width:g}.sp"
    path.write_text(text)
    return path


def reset_deck(corner, driver_file):
    """RST over the reset window (the clock and not tap_b), BL from VDD and BLB from V_BL."""
    lines = ["* bitline reset", header(corner), *column_includes(driver_file), "VDD vdd 0 {vdd}",
             *column_lines({}),
             "XPRE sl slb pre_n vdd precharge",
             "XWD bl blb rst wrs d tme tpa tpb vdd 0 write_driver",
             "VTPA tpa 0 {0.4*vdd}", "VTPB tpb 0 {0.4*vdd}",
             "* reset and restore windows from the sequencer's cells",
             "VCK ck 0 pwl(0 0 0.2n 0 0.3n {vdd})",
             "XCKB clock ck vdd 0 sg13g2_buf_2",
             "XTB tapb clock vdd 0 sg13g2_dlygate4sd3_1",
             "XTC tapc tapb vdd 0 sg13g2_dlygate4sd3_1",
             "XRS reset_strobe tapb clock vdd 0 sg13g2_nor2b_1",
             "XPC precharge_n tapc clock vdd 0 sg13g2_nand2b_1",
             "XBPRE pre_n precharge_n vdd 0 sg13g2_buf_4",
             *strobe_lines("reset_strobe", "0", "0"),
             "* precharge wire and the other fifteen columns' precharge",
             f"XCPRE pre_n 0 cparasitic c={femto(STROBE_WIRE)}",
             f"XOPN 0 pre_n vdd vdd sg13_lv_pmos w=54u l=0.13u ng=45 {junctions(54, 45)}",
             ".ic v(bl)={vdd} v(blb)={0.4*vdd} v(sl)={vdd} v(slb)={vdd}",
             ".tran 5p 2.5n",
             ".meas tran pulse trig v(xwd.pdl) val={vdd/2} rise=1 targ v(xwd.pdl) val={vdd/2} fall=1",
             ".meas tran reach trig v(xwd.pdl) val={vdd/2} rise=1 targ v(bl) val={0.1*vdd} fall=1",
             ".meas tran vbl find v(bl) when v(xwd.pdl)={vdd/2} fall=1",
             ".meas tran vblb find v(blb) when v(xwd.pdl)={vdd/2} fall=1",
             ".meas tran skew trig v(xwd.pdl) val={vdd/2} fall=1 targ v(xwd.pdr) val={vdd/2} fall=1",
             ".end"]
    return "\n".join(lines) + "\n"


def reset_sweep(workdir):
    files = {width: driver_variant(workdir, width) for width in PULL_DOWN_WIDTHS}

    def one(corner, width):
        name = f"reset_{corner[0]}_{width:g}".replace(".", "p")
        log = run_ngspice(workdir, name, reset_deck(corner, files[width]))
        return read_measures(log, ["pulse", "reach", "vbl", "vblb", "skew"], name, optional=("reach",))

    jobs = [(corner, width) for corner in CORNERS for width in PULL_DOWN_WIDTHS]
    return dict(zip(((corner[0], width) for corner, width in jobs), parallel(one, jobs)))


BLB_CASES = [("0", "VSS, after a write of the opposite value"),
             ("{0.4*vdd}", "V_BL, after a read"),
             ("{vdd}", "VDD, after test mode with the pads at VDD")]


def write_deck(corner, blb_level):
    """Write 0 into row 15 (Q high) with WRS high and D low through the wordline window, BLB floating."""
    rows = {15: "wl15"}
    cells = column_lines(rows, "wloff")
    ics = " ".join(f"v(xcell{row}.q)={{vdd}} v(xcell{row}.qb)=0" for row in range(16))
    others = " ".join(f"wl{row}" if row == 15 else f"nc{row}" for row in range(16))
    lines = ["* write", header(corner), *column_includes(CIRCUITS / "write_driver.sp"),
             f".include {CIRCUITS / 'row_decoder.sp'}", "VDD vdd 0 {vdd}", "VWLOFF wloff 0 0",
             *cells,
             "XPRE sl slb vdd vdd precharge",
             "XWD bl blb rst wrs d tme tpa tpb vdd 0 write_driver",
             "VTPA tpa 0 {0.4*vdd}", "VTPB tpb 0 {0.4*vdd}",
             "* wordline window (tap_c and not tap_d) from the sequencer's cells, in a write",
             "VCK ck 0 pwl(0 0 0.2n 0 0.3n {vdd})",
             "XCKB clock ck vdd 0 sg13g2_buf_2",
             "XTC tapc clock vdd 0 sg13g2_dlygate4sd3_1",
             "XTD1 tapd1 tapc vdd 0 sg13g2_dlygate4sd3_1",
             "XTD tapd tapd1 vdd 0 sg13g2_dlygate4sd3_1",
             "XWIN window_n tapd tapc vdd 0 sg13g2_nand2b_1",
             "XWS write_strobe window_n 0 vdd 0 sg13g2_nor2_1",
             "XWE wordline_enable 0 window_n vdd 0 sg13g2_nor2_1",
             "* The deck starts after the reset, so RST stays low and the bitlines start from their .ic levels.",
             *strobe_lines("0", "write_strobe", "0"),
             "XBWLE wle wordline_enable vdd 0 sg13g2_buf_4",
             f"XCWLE wle 0 cparasitic c={femto(STROBE_WIRE)}",
             "VHI hi 0 {vdd}",
             f"XDEC hi hi hi hi wle {others} vdd 0 row_decoder",
             "* the other fifteen columns' access gates on WL15",
             "VBLO blo 0 {0.4*vdd}", "VQH qh 0 {vdd}",
             *other_access_gates("wl15", "blo", "blo"),
             f".ic {ics} v(bl)={{0.4*vdd}} v(blb)={blb_level} v(sl)={{vdd}} v(slb)={{vdd}}",
             ".tran 5p 3n",
             ".meas tran window trig v(wl15) val={vdd/2} rise=1 targ v(wl15) val={vdd/2} fall=1",
             ".meas tran flip trig v(wl15) val={vdd/2} rise=1 targ v(xcell15.qb) val={vdd/2} rise=1",
             ".meas tran q_end find v(xcell15.q) at=2.9n",
             ".meas tran qb_end find v(xcell15.qb) at=2.9n",
             ".meas tran q_other find v(xcell14.q) at=2.9n",
             ".meas tran pdr_peak max v(xwd.pdr) from=0 to=2.9n",
             ".end"]
    return "\n".join(lines) + "\n"


def write_sweep(workdir):
    def one(corner, index):
        name = f"write_{corner[0]}_{index}"
        log = run_ngspice(workdir, name, write_deck(corner, BLB_CASES[index][0]))
        return read_measures(log, ["window", "flip", "q_end", "qb_end", "q_other", "pdr_peak"], name,
                        optional=("flip",))

    jobs = [(corner, index) for corner in CORNERS for index in range(len(BLB_CASES))]
    return dict(zip(((corner[0], index) for corner, index in jobs), parallel(one, jobs)))


def driver_loading(workdir):
    """Bitline capacitance of the whole column and of the write driver alone (RST, WRS, D and TME low), and
    the off gate's leakage with its pad at VSS and at VDD. The latch nodes are held at VDD, so the clamp
    sits in saturation, and 100 MHz lies above the clamp_bias loop, so VCLAMP is held by its decoupling."""
    driver = ["XBOFF off 0 vdd 0 sg13g2_buf_2", "XWD bl blb off off off off tpa tpb vdd 0 write_driver"]
    rows = {}
    for corner in CORNERS:
        parts = {
            "column": [*column_lines({}), "VSL sl 0 {vdd}", "VSLB slb 0 {vdd}", *driver],
            "driver": driver,
        }
        caps = {}
        for label, body in parts.items():
            deck = "\n".join(["* bitline capacitance", header(corner),
                              *column_includes(CIRCUITS / "write_driver.sp"),
                              "VDD vdd 0 {vdd}", "VTPA tpa 0 {0.4*vdd}", "VTPB tpb 0 {0.4*vdd}",
                              "VBL bl 0 dc {0.4*vdd} ac 1", "VBLB blb 0 {0.4*vdd}", *body,
                              ".control", "ac lin 1 100meg 100meg", "let cap = -imag(i(VBL))/(2*pi*1e8)",
                              "echo cap = $&cap", ".endc", ".end"]) + "\n"
            name = f"cap_{label}_{corner[0]}"
            caps[label] = read_measures(run_ngspice(workdir, name, deck), ["cap"], name)["cap"]
        deck = "\n".join(["* off leakage", header(corner), f".include {CIRCUITS / 'write_driver.sp'}",
                          f".include {STDCELL}",
                          "VDD vdd 0 {vdd}", "VBL bl 0 {0.4*vdd}", "VBLB blb 0 {0.4*vdd}",
                          "VTPA tpa 0 0", "VTPB tpb 0 {vdd}", *driver,
                          ".control", "op", "let low = i(VTPA)", "let high = i(VTPB)",
                          "echo low = $&low", "echo high = $&high", ".endc", ".end"]) + "\n"
        name = f"leak_{corner[0]}"
        leak = read_measures(run_ngspice(workdir, name, deck), ["low", "high"], name)
        rows[corner[0]] = (caps["column"], caps["driver"], leak["low"], leak["high"])
    return rows


# Row decoder

def decoder_variant(workdir, label, wle_top, nand_p, nand_n, driver_p, driver_n):
    """circuits/row_decoder.sp with other NAND3 and driver sizes, or WLE at the bottom of the stack."""
    text = (CIRCUITS / "row_decoder.sp").read_text()
    top, middle, bottom = ("C", "A", "B") if wle_top else ("A", "B", "C")
    nand = [".subckt row_decoder_nand3 A B C Y VDD VSS"]
    nand += [f"XMP{pin} Y {pin} VDD VDD sg13_lv_pmos w={nand_p:g}u l=0.13u ng=1 {junctions(nand_p)}" for pin in "ABC"]
    nand += [f"XMN{top} Y {top} M1 VSS sg13_lv_nmos w={nand_n:g}u l=0.13u ng=1 {junctions(nand_n)}",
             f"XMN{middle} M1 {middle} M2 VSS sg13_lv_nmos w={nand_n:g}u l=0.13u ng=1 {junctions(nand_n)}",
             f"XMN{bottom} M2 {bottom} VSS VSS sg13_lv_nmos w={nand_n:g}u l=0.13u ng=1 {junctions(nand_n)}",
             ".ends row_decoder_nand3"]
    driver = [".subckt row_decoder_driver A Y VDD VSS",
              f"XMP Y A VDD VDD sg13_lv_pmos w={driver_p:g}u l=0.13u ng=2 {junctions(driver_p, 2)}",
              f"XMN Y A VSS VSS sg13_lv_nmos w={driver_n:g}u l=0.13u ng=2 {junctions(driver_n, 2)}",
              ".ends row_decoder_driver"]
    for name, body in (("row_decoder_nand3", nand), ("row_decoder_driver", driver)):
        pattern = rf"^\.subckt {name} .*?^\.ends {name}$"
        text, count = re.subn(pattern, "\n".join(body), text, flags=re.MULTILINE | re.DOTALL)
        if count != 1:
            raise SimulationError(f"{name} not found in circuits/row_decoder.sp")
    path = workdir / f"row_decoder_{re.sub(r'[^a-z0-9]+', '_', label.lower())}.sp"
    path.write_text(text)
    return path


def decoder_deck(corner, decoder_file, full_array):
    """Decoder with the sequencer's flops on A, a kit buffer on WLE and sixteen columns on every wordline."""
    lines = [f"* row decoder {corner[0]}", header(corner), f".include {decoder_file}",
             f".include {BITCELL}", f".include {STDCELL}",
             "VDD vdd 0 {vdd}", "VDDL vddl 0 {vdd}", "VDEC vdec 0 {vdd}",
             "VBL bl 0 {0.4*vdd}", "VQH qh 0 {vdd}"]
    clock = [(0, "0")]
    for index in range(len(DECODER_ROWS)):
        time = DECODER_FIRST + index * DECODER_PERIOD
        clock += [(time - 0.05, "0"), (time + 0.05, "{vdd}"),
                  (time + DECODER_PERIOD / 2 - 0.05, "{vdd}"), (time + DECODER_PERIOD / 2 + 0.05, "0")]
    lines += ["* clock buffer and the sequencer's seven flops, four of them on A",
              f"VCK ck 0 {pwl(clock)}", "XCKB clock ck vddl 0 sg13g2_buf_2"]
    for bit in range(4):
        points = [(0, "0")]
        for index, row in enumerate(DECODER_ROWS):
            time = DECODER_FIRST + (index - 0.5) * DECODER_PERIOD
            points += [(time - 0.05, points[-1][1]), (time + 0.05, "{vdd}" if row >> bit & 1 else "0")]
        lines += [f"VD{bit} d{bit} 0 {pwl(points)}", f"XFA{bit} a{bit} clock d{bit} vddl vddl 0 sg13g2_dfrbpq_1"]
    lines += [f"XFO{index} fo{index} clock 0 vddl vddl 0 sg13g2_dfrbpq_1" for index in range(3)]
    enable = [(0, "0")]
    for index in sorted(DECODER_PULSES):
        time = DECODER_FIRST + index * DECODER_PERIOD + WLE_DELAY
        enable += [(time - 0.05, "0"), (time + 0.05, "{vdd}"), (time + WLE_WIDTH - 0.05, "{vdd}"),
                   (time + WLE_WIDTH + 0.05, "0")]
    lines += ["* WLE through its kit buffer and the wire from the sequencer",
              f"VWLE wle_in 0 {pwl(enable)}", "XBWLE wle wle_in vddl 0 sg13g2_buf_4", "XCWLE wle 0 cparasitic c=6f"]
    wordlines = " ".join(f"wl{row}" for row in range(16))
    lines += [f"XDEC a0 a1 a2 a3 wle {wordlines} vdec 0 row_decoder", "* sixteen columns on every wordline"]
    for row in range(16):
        lines.append(f"XC{row} bl bl wl{row} vdd 0 bitcell")
        if full_array:
            lines += [f"XC{row}_{column} bl bl wl{row} vdd 0 bitcell" for column in range(1, 16)]
        else:
            # fifteen columns' access gates, one side of each cell on a 0 and the other on a 1
            lines += other_access_gates(f"wl{row}", "bl", "bl", suffix=row)
    end = DECODER_FIRST + len(DECODER_ROWS) * DECODER_PERIOD
    first_pulse = DECODER_FIRST + min(DECODER_PULSES) * DECODER_PERIOD + WLE_DELAY
    lines.append(f".tran 20p {end:.1f}n")
    for count, (index, row) in enumerate(sorted(DECODER_PULSES.items()), start=1):
        start = DECODER_FIRST + index * DECODER_PERIOD
        lines += [
            f".meas tran on{count} trig v(wle) val={{vdd/2}} rise={count} targ v(wl{row}) val={{vdd/2}} rise=1 td={start}n",
            f".meas tran off{count} trig v(wle) val={{vdd/2}} fall={count} targ v(wl{row}) val={{vdd/2}} fall=1 td={start}n",
            f".meas tran edge{count} trig v(wl{row}) val={{0.1*vdd}} rise=1 td={start}n targ v(wl{row}) val={{0.9*vdd}} rise=1 td={start}n",
            f".meas tran charge{count} integ i(VDEC) from={start}n to={start + DECODER_PERIOD}n",
        ]
    # every wordline while the address changes with WLE low, and the unselected ones during the pulses
    for row in range(16):
        lines.append(f".meas tran idle{row} max v(wl{row}) from=0 to={first_pulse - 0.1:.2f}n")
    for row in sorted(set(range(16)) - set(DECODER_PULSES.values())):
        lines.append(f".meas tran unselected{row} max v(wl{row}) from={first_pulse - 0.1:.2f}n to={end:.1f}n")
    start = DECODER_FIRST + min(DECODER_PULSES) * DECODER_PERIOD
    lines.append(f".meas tran address trig v(ck) val={{vdd/2}} rise={min(DECODER_PULSES) + 1} "
                 f"targ v(xdec.p1_3) val={{vdd/2}} rise=1 td={start - 0.2:.2f}n")
    lines.append(".end")
    return "\n".join(lines) + "\n"


def decoder_results(log, name):
    pulses = len(DECODER_PULSES)
    names = [f"{kind}{count}" for count in range(1, pulses + 1) for kind in ("on", "off", "edge", "charge")]
    idle = [f"idle{row}" for row in range(16)]
    unselected = [f"unselected{row}" for row in sorted(set(range(16)) - set(DECODER_PULSES.values()))]
    values = read_measures(log, names + idle + unselected + ["address"], name)
    # the pulse after a change of all four address bits, and the last one, on an unchanged address
    return {
        "on": max(values[f"on{count}"] for count in range(1, pulses + 1)),
        "off": max(values[f"off{count}"] for count in range(1, pulses + 1)),
        "edge": max(values[f"edge{count}"] for count in range(1, pulses + 1)),
        "changed": -values["charge2"] * ACCESS_RATE,
        "same": -values[f"charge{pulses}"] * ACCESS_RATE,
        "idle": max(values[key] for key in idle),
        "unselected": max(values[key] for key in unselected),
        "address": values["address"],
    }


def decoder_sweep(workdir):
    variants = [(label, decoder_variant(workdir, label, *sizes)) for label, *sizes in DECODER_VARIANTS]
    variants.append(("chosen", CIRCUITS / "row_decoder.sp"))
    jobs = [(f"variant_{index}", SLOW, path, False) for index, (_, path) in enumerate(variants)]
    jobs += [(f"chosen_{corner[0]}", corner, CIRCUITS / "row_decoder.sp", False) for corner in CORNERS if corner is not SLOW]
    jobs.append(("chosen_array", SLOW, CIRCUITS / "row_decoder.sp", True))

    def one(name, corner, path, full_array):
        return decoder_results(run_ngspice(workdir, f"decoder_{name}", decoder_deck(corner, path, full_array)), name)

    results = dict(zip((job[0] for job in jobs), parallel(one, jobs)))
    sweep = [(label, results[f"variant_{index}"]) for index, (label, _) in enumerate(variants)]
    corners = [(corner[0], results[f"variant_{len(variants) - 1}"] if corner is SLOW else results[f"chosen_{corner[0]}"])
               for corner in CORNERS]
    return sweep, corners, results["chosen_array"]


def wordline_capacitance(workdir):
    """Small-signal capacitance of one wordline with its sixteen columns and wire, at ss and mid-rail."""
    deck = "\n".join(["* wordline capacitance", header(SLOW), f".include {BITCELL}",
                      "VDD vdd 0 {vdd}", "VBL bl 0 {0.4*vdd}", "VQH qh 0 {vdd}", "VWL wl 0 dc {vdd/2} ac 1",
                      "XC bl bl wl vdd 0 bitcell",
                      *other_access_gates("wl", "bl", "bl"),
                      "XCW wl 0 cparasitic c=9f",
                      ".control", "ac lin 1 100meg 100meg", "let cap = -imag(i(VWL))/(2*pi*1e8)",
                      "echo cap = $&cap", ".endc", ".end"]) + "\n"
    return read_measures(run_ngspice(workdir, "wordline_cap", deck), ["cap"], "wordline_cap")["cap"]


def gate_capacitance_per_um(workdir):
    """Gate capacitance per um of width at L = 0.13 um and ss, channel off and in inversion."""
    result = {}
    for polarity, rail, levels in (("nmos", "0", ("0", "{vdd}")), ("pmos", "vdd", ("{vdd}", "0"))):
        for state, level in zip(("off", "on"), levels):
            deck = "\n".join(["* gate capacitance", header(SLOW), "VDD vdd 0 {vdd}", f"VG g 0 dc {level} ac 1",
                              f"XM {rail} g {rail} {rail} sg13_lv_{polarity} w=10u l=0.13u ng=1 {junctions(10)}",
                              ".control", "ac lin 1 100meg 100meg", "let cap = -imag(i(VG))/(2*pi*1e8)",
                              "echo cap = $&cap", ".endc", ".end"]) + "\n"
            name = f"gate_{polarity}_{state}"
            result[(polarity, state)] = read_measures(run_ngspice(workdir, name, deck), ["cap"], name)["cap"] / 10
    return result


# Report

def ps(value):
    return "-" if value is None else f"{value * 1e12:.0f}"


def write_report(gate, gate_caps, reset, write, loading, decoder, wordline_cap, gate_per_um):
    out = ["# Block sweeps\n",
           "These tables size the write driver and the row decoder. They were made on "
           f"{datetime.date.today().isoformat()} by `python3 scripts/block_sweeps.py` (one of the three "
           "scripts of `make tables`) from the SG13G2 low-voltage MOS models and the kit's standard cells, at "
           "the five signoff corners with their passives, and they simulate the circuits in circuits/ as they "
           "stand. Every device carries the kit's junction geometry for its finger count.\n",
           "The write driver is the one with local decode. It makes its own pull-down gates PDL and PDR from "
           "the shared strobes RST and WRS and the column's data bit D, so the testbenches drive RST and WRS "
           "through sg13g2_buf_2 as the sequencer does and probe PDL and PDR inside the block (xwd.pdl and "
           "xwd.pdr). The other fifteen columns load both strobes as one more write driver with m = 15, "
           "which carries their RST inverters and write-select NAND gates with the decode behind them. Their "
           "data bit is the opposite of this column's, and their bitlines sit at VSS, so their pull-downs "
           "add gate charge only.\n",
           "The drawn blocks' schematics carry no wire, so the testbenches add their own estimates. Those on "
           "the column's nets are the figures of the drawn core's extraction. Those on the shared controls "
           "stand for the wire across sixteen columns, which is not drawn yet.\n",
           "| Net | Wire to VSS (fF) |",
           "|---|---|",
           f"| BL, BLB | {BITLINE_WIRE * 1e15:g} each |",
           f"| SL, SLB | {LATCH_WIRE * 1e15:g} each, and {LATCH_COUPLING * 1e15:g} from SL to SLB |",
           f"| Q, QB of every cell | {STORAGE_WIRE * 1e15:g} each |",
           f"| RST, WRS, WLE, PRE_N | {STROBE_WIRE * 1e15:g} each |",
           ""]

    out.append("## Test gate resistance against the clamp\n")
    out.append("Small-signal resistance of one test gate with both ends at 0.4 VDD and TME high, for NMOS "
               "sizes each with the 1 um PMOS beside it. The last two rows give the clamp's 1/gm "
               "(sg13_lv_nmos W = 2 um, L = 1 um, source at 0.4 VDD, bulk at VSS, drain at VDD) at 3 uA and 12 uA. "
               "The off capacitance is the gate's share of the bitline with TME low, at tt.\n")
    names = [corner[0] for corner in CORNERS]
    out.append("| NMOS W x L (um), fingers | Off C (fF) | " + " | ".join(f"{name} (kOhm)" for name in names) + " |")
    out.append("|---" * (len(names) + 2) + "|")
    for index, (width, length, fingers) in enumerate(GATE_CANDIDATES):
        cells = " | ".join(f"{gate[name][0][index] / 1e3:.2f}" for name in names)
        out.append(f"| {width:g} x {length:g}, {fingers} | {gate_caps[index] * 1e15:.2f} | {cells} |")
    for position, current in enumerate(CLAMP_CURRENTS):
        cells = " | ".join(f"{gate[name][1][position] / 1e3:.2f}" for name in names)
        out.append(f"| clamp 1/gm at {current * 1e6:.0f} uA | | {cells} |")
    chosen = GATE_CANDIDATES.index(GATE_CHOSEN)
    worst = max(gate[name][0][chosen] / gate[name][1][1] for name in names)
    out.append("")
    out.append(f"For about the same off capacitance, the minimum-length 2 um gate has twice the resistance of "
               f"the 3 um x 1 um gate at the cold corners. The chosen 3 um x 1 um NMOS stays at {worst:.2f} of "
               f"the clamp's 1/gm at 12 uA or less at every corner.\n")

    out.append("## Bitline reset against pull-down width\n")
    out.append("The column (sixteen cells, sense amplifier, precharge, clamp_bias on 10 uA, with the wire above) "
               "with circuits/write_driver.sp, its pull-downs XMPDL and XMPDR set to each width. RST is the "
               "sequencer's reset window, the buffered clock and not tap_b of one sg13g2_dlygate4sd3_1 in a "
               "sg13g2_nor2b_1, through sg13g2_buf_2. WRS is held low through its own buffer. PRE_N falls with "
               "the clock through sg13g2_buf_4, so the clamp feeds the bitline during the reset. BL starts at "
               "VDD and BLB at 0.4 VDD. Pulse is the width of PDL at 50%, reach is the time from PDL at 50% to "
               "BL at 10% of VDD, and the levels are taken as PDL falls through 50%. Skew is the time from "
               "PDL's fall to PDR's fall, both at 50%.\n")
    out.append("| Corner | W (um) | Pulse (ps) | Reach (ps) | BL at end (mV) | BLB at end (mV) | Skew (ps) |")
    out.append("|---|---|---|---|---|---|---|")
    for name in names:
        for width in PULL_DOWN_WIDTHS:
            row = reset[(name, width)]
            out.append(f"| {name} | {width:g} | {ps(row['pulse'])} | {ps(row['reach'])} | "
                       f"{row['vbl'] * 1e3:.0f} | {row['vblb'] * 1e3:.0f} | {row['skew'] * 1e12:.1f} |")
    out.append("")

    out.append("## Write\n")
    out.append("The same column with circuits/write_driver.sp and circuits/row_decoder.sp. Every cell holds Q "
               "high, and row 15 is written low over the wordline window (tap_c and not tap_d, two "
               "sg13g2_dlygate4sd3_1). WRS is high over the window and D is low, so the write driver's decode "
               "turns on PDL alone. The testbench starts after the reset, so RST stays low and the bitlines "
               "start from their set levels. WL15 is driven by the decoder from a sg13g2_buf_4 on WLE and "
               "loaded by the other fifteen columns' access gates, sized as in circuits/bitcell.sp. BLB floats "
               "from the level it starts at. Flip is the time from WL15 at 50% to QB at 50%. The final levels "
               "are read at 2.9 ns, after the wordline has closed, and PDR peak is the highest level on PDR, "
               "which must stay off in a write of 0.\n")
    out.append("| Corner | BLB at the start | Window (ps) | Flip (ps) | Q (mV) | QB (mV) | Q of row 14 (mV) "
               "| PDR peak (mV) |")
    out.append("|---|---|---|---|---|---|---|---|")
    for name in names:
        for index, (_, description) in enumerate(BLB_CASES):
            row = write[(name, index)]
            out.append(f"| {name} | {description} | {ps(row['window'])} | {ps(row['flip'])} | "
                       f"{row['q_end'] * 1e3:.0f} | {row['qb_end'] * 1e3:.0f} | {row['q_other'] * 1e3:.0f} | "
                       f"{row['pdr_peak'] * 1e3:.0f} |")
    out.append("")

    out.append("## Bitline loading by the write driver\n")
    out.append("Small-signal capacitance at 100 MHz and 0.4 VDD on BL with RST, WRS, D and TME low, so that PDL and "
               "PDR are low, and the pads at 0.4 VDD, "
               "for the whole column of the reset table with its latch nodes held at VDD, and for circuits/write_driver.sp alone. At 100 MHz the clamp_bias loop no longer holds VCLAMP, and its decoupling does, as during a read. The leakage is "
               "what flows from BL to an off test gate whose pad sits at VSS, and from a pad at VDD into BLB.\n")
    out.append("| Corner | Column C_BL (fF) | Write driver (fF) | Leakage, pad at VSS (nA) | Leakage, pad at VDD (nA) |")
    out.append("|---|---|---|---|---|")
    for name in names:
        column, driver, low, high = loading[name]
        out.append(f"| {name} | {column * 1e15:.1f} | {driver * 1e15:.2f} | {abs(low) * 1e9:.2f} | {abs(high) * 1e9:.2f} |")
    out.append("")

    sweep, corners, array = decoder
    out.append("## Row decoder\n")
    out.append("The decoder gets its address from the sequencer's sg13g2_dfrbpq_1 flops behind the sg13g2_buf_2 "
               "clock buffer and WLE from a sg13g2_buf_4 with 6 fF of wire. Every wordline carries one bitcell "
               "and the access gates of fifteen more columns as two devices of fifteen fingers, with the "
               f"bitlines at 0.4 VDD. One wordline with its wire is {wordline_cap * 1e15:.1f} fF at ss, small-signal at mid-rail. "
               f"At ss a gate of L = 0.13 um is {gate_per_um[('nmos', 'off')] * 1e15:.2f} fF/um off and "
               f"{gate_per_um[('nmos', 'on')] * 1e15:.2f} fF/um in inversion for the NMOS, "
               f"{gate_per_um[('pmos', 'off')] * 1e15:.2f} and {gate_per_um[('pmos', 'on')] * 1e15:.2f} "
               f"fF/um for the PMOS. "
               "The address runs 0, 15, 5, 10 with WLE low, and then 15, 0, 6, 9 and 9 with a 1 ns WLE pulse "
               "after each clock. On and off are the largest delays from WLE at 50% to the selected wordline "
               "at 50%, and the edge is its 10% to 90% rise. Idle is the highest wordline while the address "
               "changes with WLE low, unselected the highest unselected wordline during the pulses. The supply "
               "is the decoder's charge over one access at 100 MHz, after a change of all four address bits "
               "and on an unchanged address. Address is the time from the clock pin to the predecode line "
               "P1_3 after the change from 10 to 15.\n")
    columns = ("| {} | On (ps) | Off (ps) | Edge (ps) | Idle (mV) | Unselected (mV) "
               "| Supply, changed (uA) | Supply, same (uA) | Address (ps) |")
    rule = "|---|---|---|---|---|---|---|---|---|"

    def line(label, row):
        return (f"| {label} | {ps(row['on'])} | {ps(row['off'])} | {ps(row['edge'])} | {row['idle'] * 1e3:.1f} | "
                f"{row['unselected'] * 1e3:.1f} | {row['changed'] * 1e6:.1f} | {row['same'] * 1e6:.1f} | "
                f"{ps(row['address'])} |")

    out.append("### Variants at ss_1v08_m40C\n")
    out.append("Sizes are in um, NAND3 PMOS and NMOS, then driver PMOS and NMOS.\n")
    out.append(columns.format("Variant"))
    out.append(rule)
    for (label, wle_top, nand_p, nand_n, driver_p, driver_n), (_, row) in zip(DECODER_VARIANTS, sweep):
        out.append(line(f"{label}: {nand_p:g}, {nand_n:g}; {driver_p:g}, {driver_n:g}", row))
    out.append(line("circuits/row_decoder.sp", sweep[-1][1]))
    out.append("")
    out.append("### circuits/row_decoder.sp at every corner\n")
    out.append(columns.format("Corner"))
    out.append(rule)
    for name, row in corners:
        out.append(line(name, row))
    out.append(line("ss_1v08_m40C, 256 bitcells", array))
    out.append("")
    out.append("The last row replaces the lumped access gates with fifteen more bitcells on every wordline.\n")
    return "\n".join(out)


def main():
    if not (MODELS / "cornerMOSlv.lib").is_file() or not STDCELL.is_file():
        print(f"the SG13G2 kit is not under {PDK_ROOT}", file=sys.stderr)
        return 1
    shutil.rmtree(WORKDIR, ignore_errors=True)
    WORKDIR.mkdir(parents=True)
    shutil.copy(NGSPICE_DIR / ".spiceinit", WORKDIR / ".spiceinit")
    with open(WORKDIR / ".spiceinit", "a") as init:
        init.write("\nset num_threads=1\n")
    try:
        write_bitcell()
        gate = gate_sweep(WORKDIR)
        gate_caps = gate_capacitance(WORKDIR)
        reset = reset_sweep(WORKDIR)
        write = write_sweep(WORKDIR)
        loading = driver_loading(WORKDIR)
        wordline_cap = wordline_capacitance(WORKDIR)
        gate_per_um = gate_capacitance_per_um(WORKDIR)
        decoder = decoder_sweep(WORKDIR)
    except SimulationError as error:
        print(error, file=sys.stderr)
        return 1
    OUTPUT.write_text(write_report(gate, gate_caps, reset, write, loading, decoder, wordline_cap, gate_per_um))
    print(f"wrote {OUTPUT.relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
