#!/usr/bin/env python3
"""Q to RDY and the TME rise of the synthesised sequencer, simulated with the kit's cells at the fast and slow corners."""

import os
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from spice_log import SimulationError, check_run, read_measures

ROOT = Path(__file__).resolve().parent.parent
NETLIST = ROOT / "build" / "sequencer" / "sequencer.sp"
WORKDIR = ROOT / "build" / "sequencer_edges"

PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
NGSPICE_DIR = PDK_ROOT / "ihp-sg13g2" / "libs.tech" / "ngspice"
MODELS = NGSPICE_DIR / "models"
STDCELL = PDK_ROOT / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"

# name, process, vdd, temperature
CORNERS = [
    ("ff_1v32_125C", "ff", 1.32, 125),
    ("ss_1v08_m40C", "ss", 1.08, -40),
]
WORKERS = 2

PERIOD = 10.0
HIGH = 5.0
SETUP = 3.0
EDGE_NS = 0.1

# accesses from the first edge: (mode, bit the sense amplifier gives)
ACCESSES = [
    ("read", 0),   # defines Q
    ("read", 1),   # Q rises
    ("read", 0),   # Q falls
    ("read", 0),   # Q unchanged
    ("write", 0),
    ("test", 1),
]

# loads: Q and RDY as in the column's benches, TME for sixteen columns' local TME inverters
# (about 4 fF each) and the wire across the macro
PORT_LOAD = 20e-15
TME_LOAD = 0.1e-12
STROBE_LOAD = 100e-15
OUT_WIRE = 4e-15

# Q must lead RDY by this much at every corner
LEAD_MIN_PS = 100

FIGURES = ["q_to_rdy_rise_ps", "q_to_rdy_fall_ps", "decision_to_rdy_ps", "q_held_mv", "tap_f_to_rdy_ps",
           "clock_fall_to_rdy_ps", "clock_to_rdy_fall_ps", "tme_rise_ps", "tap_b_to_tme_50_ps", "tap_b_to_tme_90_ps",
           "delay_cell_ps"]


def pwl(points):
    return "pwl(" + " ".join(f"{time:.3f}n {value}" for time, value in points) + ")"


def steps(levels, edge_ns=EDGE_NS):
    """PWL points of a signal that takes levels[i] (0 or 1, times vdd) from SETUP ns before edge i."""
    points = [(0.0, "0")]
    value = 0
    for index, level in enumerate(levels):
        start = PERIOD * (index + 1) - SETUP
        if level != value:
            points += [(start, f"{{{value}*vdd}}"), (start + edge_ns, f"{{{level}*vdd}}")]
            value = level
    return pwl(points)


def clock():
    points = [(0.0, "0")]
    for index in range(len(ACCESSES)):
        rise = PERIOD * (index + 1)
        points += [(rise - EDGE_NS / 2, "0"), (rise + EDGE_NS / 2, "{vdd}"),
                   (rise + HIGH - EDGE_NS / 2, "{vdd}"), (rise + HIGH + EDGE_NS / 2, "0")]
    return pwl(points)


def deck(corner):
    _, process, vdd, temperature = corner
    modes = [mode for mode, _ in ACCESSES]
    bits = [bit for _, bit in ACCESSES]
    start = {index: PERIOD * (index + 1) for index in range(len(ACCESSES))}
    end = {index: start[index] + PERIOD for index in start}
    window = lambda index: f"from={start[index]:.1f}n to={end[index]:.1f}n"
    lines = [
        "* sequencer edges: Q to RDY and the TME rise at one corner",
        f".lib {MODELS / 'cornerMOSlv.lib'} mos_{process}",
        f".include {NETLIST}",
        f".include {STDCELL}",
        f".temp {temperature}",
        f".param vdd={vdd}",
        ".option reltol=1e-4 method=gear rshunt=1e12",
        "",
        "VDD vdd 0 {vdd}",
        "VDDB vddb 0 {vdd}",
        "EHALF half 0 vdd 0 0.5",
        "ELOW low 0 vdd 0 0.1",
        "EHIGH high 0 vdd 0 0.9",
        "",
        "* inputs through the macro's own kind of drivers",
        f"VCLK clk_src 0 {clock()}",
        "XBCLK clk clk_src vddb 0 sg13g2_buf_4",
        f"VWE we_src 0 {steps([int(mode == 'write') for mode in modes])}",
        "XBWE we we_src vddb 0 sg13g2_buf_2",
        f"VTM tm_src 0 {steps([int(mode == 'test') for mode in modes])}",
        "XBTM tm tm_src vddb 0 sg13g2_buf_2",
        "VA a 0 0",
        "VD d 0 0",
        "",
        "* sense amplifier outputs: NOR gates of SAEB and the latch side that falls, which",
        "* settles one delay cell after SAE rises",
        f"VBIT bit 0 {steps(bits)}",
        "XBITN bit_n bit vddb 0 sg13g2_inv_1",
        "XSAEB saeb sae vddb 0 sg13g2_inv_1",
        "XSETTLE sae_late sae vddb 0 sg13g2_dlygate4sd3_1",
        "XSETTLEN settled_n sae_late vddb 0 sg13g2_inv_1",
        "XOUT out saeb settled_n bit_n vddb 0 sg13g2_nor3_1",
        "XOUTB outb saeb settled_n bit vddb 0 sg13g2_nor3_1",
        f"COUT out 0 {OUT_WIRE:g}",
        f"COUTB outb 0 {OUT_WIRE:g}",
        "",
        "XSEQ clk a a a a we d tm out outb ar0 ar1 ar2 ar3 wle pre_n sae rst wrs d_r tme q rdy vdd 0 sequencer",
        "",
        "* Q and RDY each drive 20 fF and a buffer, TME sixteen columns' local TME inverters",
        f"CQ q 0 {PORT_LOAD:g}",
        f"CRDY rdy 0 {PORT_LOAD:g}",
        "XBQ q_out q vddb 0 sg13g2_buf_4",
        "XBRDY rdy_out rdy vddb 0 sg13g2_buf_4",
        "CQO q_out 0 5f",
        "CRDYO rdy_out 0 5f",
        f"CTME tme 0 {TME_LOAD:g}",
        *[f"C{name.upper()} {name} 0 {STROBE_LOAD:g}" for name in ["wle", "pre_n", "sae", "rst", "wrs"]],
        "",
        f".tran 10p {PERIOD * (len(ACCESSES) + 1):.1f}n",
        "",
    ]

    # reads: Q to RDY, and RDY after the decision when Q stays
    rise, fall, held = modes.index("read", 1), None, None
    for index in range(rise + 1, len(ACCESSES)):
        if modes[index] == "read" and fall is None and bits[index] != bits[index - 1]:
            fall = index
        elif modes[index] == "read" and held is None and bits[index] == bits[index - 1]:
            held = index
    lines += [
        f".meas tran q_up when v(q)=v(half) rise=1 {window(rise)}",
        f".meas tran rdy_up1 when v(rdy)=v(half) rise=1 {window(rise)}",
        ".meas tran q_to_rdy_rise_ps param='(rdy_up1 - q_up) * 1e12'",
        f".meas tran q_down when v(q)=v(half) fall=1 {window(fall)}",
        f".meas tran rdy_up2 when v(rdy)=v(half) rise=1 {window(fall)}",
        ".meas tran q_to_rdy_fall_ps param='(rdy_up2 - q_down) * 1e12'",
        f".meas tran decided when v(outb)=v(half) rise=1 {window(held)}",
        f".meas tran rdy_up3 when v(rdy)=v(half) rise=1 {window(held)}",
        ".meas tran decision_to_rdy_ps param='(rdy_up3 - decided) * 1e12'",
        f".meas tran q_peak max v(q) {window(held)}",
        ".meas tran q_held_mv param='q_peak * 1e3'",
        f".meas tran rdy_down when v(rdy)=v(half) fall=1 {window(rise)}",
        f".meas tran clock_up when v(clk)=v(half) rise=1 {window(rise)}",
        ".meas tran clock_to_rdy_fall_ps param='(rdy_down - clock_up) * 1e12'",
    ]

    # write: RDY at tap_f
    write = modes.index("write")
    lines += [
        f".meas tran tap_f_up when v(xseq.tap_f)=v(half) rise=1 {window(write)}",
        f".meas tran rdy_up4 when v(rdy)=v(half) rise=1 {window(write)}",
        ".meas tran tap_f_to_rdy_ps param='(rdy_up4 - tap_f_up) * 1e12'",
        f".meas tran tap_b_up4 when v(xseq.tap_b)=v(half) rise=1 {window(write)}",
        f".meas tran tap_c_up4 when v(xseq.tap_c)=v(half) rise=1 {window(write)}",
        ".meas tran delay_cell_ps param='(tap_c_up4 - tap_b_up4) * 1e12'",
    ]

    # test firing: RDY with the falling clock, TME into its load
    test = modes.index("test")
    lines += [
        f".meas tran clock_down when v(clk)=v(half) fall=1 {window(test)}",
        f".meas tran rdy_up5 when v(rdy)=v(half) rise=1 {window(test)}",
        ".meas tran clock_fall_to_rdy_ps param='(rdy_up5 - clock_down) * 1e12'",
        f".meas tran tap_b_up when v(xseq.tap_b)=v(half) rise=1 {window(test)}",
        f".meas tran tme_10 when v(tme)=v(low) rise=1 {window(test)}",
        f".meas tran tme_50 when v(tme)=v(half) rise=1 {window(test)}",
        f".meas tran tme_90 when v(tme)=v(high) rise=1 {window(test)}",
        ".meas tran tme_rise_ps param='(tme_90 - tme_10) * 1e12'",
        ".meas tran tap_b_to_tme_50_ps param='(tme_50 - tap_b_up) * 1e12'",
        ".meas tran tap_b_to_tme_90_ps param='(tme_90 - tap_b_up) * 1e12'",
        "",
        "* RDY falls once and then rises once in every access after the first, which starts from power-up",
    ]
    for index in range(1, len(ACCESSES)):
        lines += [
            f".meas tran rdy_fall{index} when v(rdy)=v(half) fall=1 {window(index)}",
            f".meas tran rdy_rise{index} when v(rdy)=v(half) rise=1 {window(index)}",
            f".meas tran rdy_extra{index} when v(rdy)=v(half) cross=3 {window(index)}",
        ]
    lines += ["", ".end"]
    return "\n".join(lines) + "\n"


def run(corner):
    folder = WORKDIR / corner[0]
    folder.mkdir(parents=True)
    shutil.copy(WORKDIR / ".spiceinit", folder)
    (folder / "edges.sp").write_text(deck(corner))
    env = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(PDK_ROOT))
    result = subprocess.run(["ngspice", "-b", "edges.sp"], cwd=folder, env=env, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / "edges.log").write_text(log)
    check_run(result.returncode, log, f"{corner[0]}/edges.sp")
    values = read_measures(log, FIGURES, f"{corner[0]}/edges.sp")

    # A third crossing inside an access is a glitch, so its measure must fail.
    edges = [f"rdy_{kind}{index}" for index in range(1, len(ACCESSES)) for kind in ("fall", "rise", "extra")]
    found = read_measures(log, edges, f"{corner[0]}/edges.sp", optional=[name for name in edges if "extra" in name])
    values["rdy_wrong_accesses"] = sum(
        found[f"rdy_extra{index}"] is not None or found[f"rdy_rise{index}"] < found[f"rdy_fall{index}"]
        for index in range(1, len(ACCESSES)))
    return values


def main():
    if not STDCELL.is_file() or not (MODELS / "cornerMOSlv.lib").is_file():
        print(f"error: the SG13G2 kit is not under {PDK_ROOT}", file=sys.stderr)
        return 1
    if not NETLIST.is_file():
        print(f"error: no sequencer netlist {NETLIST.relative_to(ROOT)} (make sequencer)", file=sys.stderr)
        return 1
    shutil.rmtree(WORKDIR, ignore_errors=True)
    WORKDIR.mkdir(parents=True)
    (WORKDIR / ".spiceinit").write_text((NGSPICE_DIR / ".spiceinit").read_text() + "\nset num_threads=1\n")
    try:
        with ThreadPoolExecutor(max_workers=WORKERS) as pool:
            results = list(pool.map(run, CORNERS))
    except SimulationError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    status = 0
    for corner, values in zip(CORNERS, results):
        for name in FIGURES:
            print(f"{corner[0]} {name} = {values[name]:.1f}")
        print(f"{corner[0]} rdy_wrong_accesses = {values['rdy_wrong_accesses']}")
        lead = min(values["q_to_rdy_rise_ps"], values["q_to_rdy_fall_ps"])
        if lead < LEAD_MIN_PS:
            print(f"error: at {corner[0]} RDY follows Q by {lead:.1f} ps, less than {LEAD_MIN_PS} ps", file=sys.stderr)
            status = 1
        if values["rdy_wrong_accesses"] or values["q_held_mv"] > 100 * corner[2]:
            print(f"error: at {corner[0]} RDY or a held Q moved wrongly", file=sys.stderr)
            status = 1
    return status


if __name__ == "__main__":
    sys.exit(main())
