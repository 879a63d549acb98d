#!/usr/bin/env python3
"""Device tables of the SG13G2 low-voltage MOS models, written to doc/device_tables.md."""

import os
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
OUTPUT = ROOT / "doc" / "device_tables.md"

PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
NGSPICE_DIR = PDK_ROOT / "ihp-sg13g2" / "libs.tech" / "ngspice"
MOS_LIB = NGSPICE_DIR / "models" / "cornerMOSlv.lib"

# signoff corners: name, process, vdd, temperature
CORNERS = [
    ("tt_1v20_27C", "tt", 1.20, 27),
    ("ss_1v08_m40C", "ss", 1.08, -40),
    ("ff_1v32_125C", "ff", 1.32, 125),
    ("sf_1v08_m40C", "sf", 1.08, -40),
    ("fs_1v08_125C", "fs", 1.08, 125),
]

CLAMP_LENGTHS_UM = [0.13, 0.5, 1, 1.5, 2, 5, 10]
CLAMP_CURRENTS = [5e-6, 12e-6]
CLAMP_VDD = 1.08
CLAMP_VBL = 0.40 * CLAMP_VDD
AMP_CEILING = CLAMP_VDD - 0.1

GMID_LENGTHS_UM = [0.13, 1, 5]
GMID_WIDTH_UM = 2.0
GMID_VDS = 0.6
GMID_TARGETS = [5, 8, 11, 14, 17, 20]

INV_NMOS_W_UM = 0.15
INV_PMOS_W_UM = 0.30
INV_L_UM = 0.13


class SimulationError(RuntimeError):
    pass


def junctions(width_um):
    """Kit default single-finger junction geometry, as SPICE instance parameters."""
    area = width_um * 0.34
    perimeter = 2 * (width_um + 0.34)
    return f"as={area:.4g}p ad={area:.4g}p ps={perimeter:.4g}u pd={perimeter:.4g}u"


def run_ngspice(workdir, name, deck):
    path = workdir / f"{name}.sp"
    path.write_text(deck)
    env = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(PDK_ROOT))
    result = subprocess.run(
        ["ngspice", "-b", path.name],
        cwd=workdir, env=env, capture_output=True, text=True,
    )
    log = result.stdout + result.stderr
    (workdir / f"{name}.log").write_text(log)
    if result.returncode != 0 or re.search(r"^\s*error", log, re.IGNORECASE | re.MULTILINE):
        raise SimulationError(f"ngspice failed on {name}:\n{log[-2000:]}")
    return log


def measures(log, names, deck_name):
    values = {}
    for name in names:
        match = re.search(rf"^\s*{name}\s*=\s*([-+0-9.eE]+)", log, re.MULTILINE)
        if not match:
            raise SimulationError(f"measure {name} missing in {deck_name}")
        values[name] = float(match.group(1))
    return values


def read_columns(path, count):
    data = np.loadtxt(path)
    if data.ndim != 2 or data.shape[1] != 2 * count:
        raise SimulationError(f"unexpected data in {path.name}")
    return data[:, 0], [data[:, 2 * k + 1] for k in range(count)]


def crossing(x, y, level):
    """First x where the monotonic-rising y reaches level, by linear interpolation."""
    above = np.nonzero(y >= level)[0]
    if len(above) == 0 or above[0] == 0:
        raise SimulationError(f"level {level:g} not crossed in sweep")
    k = above[0]
    return x[k - 1] + (level - y[k - 1]) * (x[k] - x[k - 1]) / (y[k] - y[k - 1])


# Clamp threshold and VGS against length

def clamp_sweep(workdir):
    lines = [
        "* clamp vgs against length",
        f".lib {MOS_LIB} mos_ss",
        ".temp -40",
        f"VG g 0 {CLAMP_VDD}",
        f"VS s 0 {CLAMP_VBL}",
    ]
    for k, length in enumerate(CLAMP_LENGTHS_UM):
        width = 2 * length
        lines.append(f"VD{k} d{k} 0 {CLAMP_VDD}")
        lines.append(f"XM{k} d{k} g s 0 sg13_lv_nmos w={width:g}u l={length:g}u ng=1 {junctions(width)}")
    currents = " ".join(f"i(VD{k})" for k in range(len(CLAMP_LENGTHS_UM)))
    thresholds = " ".join(f"@n.xm{k}.nsg13_lv_nmos[vth]" for k in range(len(CLAMP_LENGTHS_UM)))
    lines += [
        ".control",
        "set num_threads=1",
        f"dc VG {CLAMP_VBL} 1.8 0.001",
        f"wrdata clamp_id.dat {currents}",
        f"wrdata clamp_vth.dat {thresholds}",
        ".endc",
        ".end",
    ]
    run_ngspice(workdir, "clamp", "\n".join(lines) + "\n")

    count = len(CLAMP_LENGTHS_UM)
    gate, drain_currents = read_columns(workdir / "clamp_id.dat", count)
    _, vth = read_columns(workdir / "clamp_vth.dat", count)
    rows = []
    for k, length in enumerate(CLAMP_LENGTHS_UM):
        current = -drain_currents[k]
        vgs = [crossing(gate, current, level) - CLAMP_VBL for level in CLAMP_CURRENTS]
        rows.append((length, 2 * length, vth[k][0], vgs))
    return rows


# gm/ID against ID/W

def gmid_sweep(workdir):
    lines = [
        "* gm/id against id/w",
        f".lib {MOS_LIB} mos_tt",
        ".temp 27",
        "VG gn 0 0",
        "EP gp 0 gn 0 -1",
    ]
    names = []
    for polarity, gate, drain, model in (("n", "gn", GMID_VDS, "sg13_lv_nmos"),
                                         ("p", "gp", -GMID_VDS, "sg13_lv_pmos")):
        for k, length in enumerate(GMID_LENGTHS_UM):
            source = f"VD{polarity}{k}"
            lines.append(f"{source} d{polarity}{k} 0 {drain}")
            lines.append(f"XM{polarity}{k} d{polarity}{k} {gate} 0 0 {model} "
                         f"w={GMID_WIDTH_UM:g}u l={length:g}u ng=1 {junctions(GMID_WIDTH_UM)}")
            names.append(source)
    lines += [
        ".control",
        "set num_threads=1",
        "dc VG 0 1.2 0.002",
        "wrdata gmid.dat " + " ".join(f"i({name})" for name in names),
        ".endc",
        ".end",
    ]
    run_ngspice(workdir, "gmid", "\n".join(lines) + "\n")

    vgs, currents = read_columns(workdir / "gmid.dat", len(names))
    tables = {}
    for index, polarity in enumerate("np"):
        columns = []
        for k in range(len(GMID_LENGTHS_UM)):
            current = np.abs(currents[index * len(GMID_LENGTHS_UM) + k])
            usable = current > 1e-12
            gm_over_id = np.gradient(np.log(current[usable]), vgs[usable])
            density = current[usable] / GMID_WIDTH_UM * 1e6
            # strong-inversion branch only: from the gm/ID peak upward in VGS
            peak = int(np.argmax(gm_over_id))
            branch_gmid = gm_over_id[peak:][::-1]
            branch_density = density[peak:][::-1]
            column = []
            for target in GMID_TARGETS:
                if branch_gmid[0] <= target <= branch_gmid[-1]:
                    column.append(float(np.interp(target, branch_gmid, branch_density)))
                else:
                    column.append(None)
            columns.append((column, float(gm_over_id[peak])))
        tables[polarity] = columns
    return tables


# Fan-out-of-4 inverter delay

def inverter(name, node_in, node_out, multiplier):
    return (
        f"XN{name} {node_out} {node_in} 0 0 sg13_lv_nmos w={INV_NMOS_W_UM}u l={INV_L_UM}u ng=1 "
        f"m={multiplier} {junctions(INV_NMOS_W_UM)}\n"
        f"XP{name} {node_out} {node_in} vdd vdd sg13_lv_pmos w={INV_PMOS_W_UM}u l={INV_L_UM}u ng=1 "
        f"m={multiplier} {junctions(INV_PMOS_W_UM)}\n"
    )


def fo4_delay(workdir, corner, process, vdd, temperature):
    # The driver sees its own fan-out of four, so the device under test gets a realistic input edge.
    deck = (
        f"* fo4 inverter {corner}\n"
        f".lib {MOS_LIB} mos_{process}\n"
        f".temp {temperature}\n"
        f"VDD vdd 0 {vdd}\n"
        f"VIN in 0 pulse(0 {vdd} 100p 30p 30p 500p 1n)\n"
        + inverter("drv", "in", "a", 1)
        + inverter("dut", "a", "b", 1)
        + inverter("side", "a", "as", 3)
        + inverter("load", "b", "c", 4)
        + inverter("next", "c", "d", 16)
        + f".meas tran tphl trig v(a) val={vdd / 2} rise=2 targ v(b) val={vdd / 2} fall=2\n"
        f".meas tran tplh trig v(a) val={vdd / 2} fall=2 targ v(b) val={vdd / 2} rise=2\n"
        ".control\n"
        "set num_threads=1\n"
        "tran 1p 2.2n\n"
        ".endc\n"
        ".end\n"
    )
    log = run_ngspice(workdir, f"fo4_{corner}", deck)
    values = measures(log, ["tphl", "tplh"], f"fo4_{corner}")
    return values["tphl"] * 1e12, values["tplh"] * 1e12


def format_optional(value, digits):
    return "-" if value is None else f"{value:.{digits}f}"


def write_report(clamp_rows, gmid_tables, fo4_rows):
    out = []
    out.append("# Device tables\n")
    out.append("These tables come from the SG13G2 low-voltage MOS models and are regenerated by "
               "`python3 scripts/device_tables.py`. Every device carries the kit's default "
               "single-finger junction geometry.\n")

    out.append("## Clamp threshold against channel length\n")
    out.append(f"NMOS with W/L = 2 at ss, -40 C and VDD = {CLAMP_VDD:.2f} V. The source is held at "
               f"V_BL = 0.40 VDD = {CLAMP_VBL:.3f} V with the bulk at VSS (V_SB = V_BL), and the drain "
               f"at VDD. VTH is the model's threshold at that bias. VCLAMP = V_BL + VGS is compared with "
               f"the amplifier's ceiling of VDD - 0.1 V = {AMP_CEILING:.2f} V, and the margin is the "
               f"ceiling less VCLAMP at 12 uA.\n")
    out.append("| L (um) | W (um) | W*L (um2) | VTH (V) | VGS at 5 uA (V) | VGS at 12 uA (V) "
               "| VCLAMP at 5 uA (V) | VCLAMP at 12 uA (V) | Margin (mV) |")
    out.append("|---|---|---|---|---|---|---|---|---|")
    for length, width, vth, (vgs5, vgs12) in clamp_rows:
        margin = (AMP_CEILING - (CLAMP_VBL + vgs12)) * 1e3
        out.append(f"| {length:g} | {width:g} | {length * width:.3g} | {vth:.3f} | {vgs5:.3f} | {vgs12:.3f} "
                   f"| {CLAMP_VBL + vgs5:.3f} | {CLAMP_VBL + vgs12:.3f} | {margin:.0f} |")
    out.append("")
    out.append("The clamp's gate-source capacitance sits on the bitline, so its area is held to "
               "W*L <= 4 um2 at W/L of 1 to 2. Of the lengths swept, only L = 1 um both fits that "
               "area and keeps VCLAMP under the ceiling at both currents. L = 0.5 um misses the "
               "ceiling by tens of millivolts, and L = 1.5 um already needs 4.5 um2. The clamp is therefore W = 2 um, L = 1 um.\n")

    out.append("## gm/ID against current density\n")
    out.append(f"ID/W in uA/um at tt and 27 C, W = {GMID_WIDTH_UM:g} um, |VDS| = {GMID_VDS} V, "
               "source and bulk together. Only the strong-inversion side of the gm/ID peak is "
               "tabulated, and a dash marks a gm/ID the device does not reach.\n")
    for polarity, title in (("n", "sg13_lv_nmos"), ("p", "sg13_lv_pmos")):
        columns = gmid_tables[polarity]
        out.append(f"### {title}\n")
        out.append("| gm/ID (1/V) | " + " | ".join(f"L = {length:g} um" for length in GMID_LENGTHS_UM) + " |")
        out.append("|---" * (len(GMID_LENGTHS_UM) + 1) + "|")
        for row, target in enumerate(GMID_TARGETS):
            cells = [format_optional(columns[k][0][row], 3) for k in range(len(GMID_LENGTHS_UM))]
            out.append(f"| {target} | " + " | ".join(cells) + " |")
        peaks = " | ".join(f"{columns[k][1]:.1f}" for k in range(len(GMID_LENGTHS_UM)))
        out.append(f"| peak | {peaks} |")
        out.append("")

    out.append("## Fan-out-of-4 inverter delay\n")
    out.append(f"Minimum inverter of hand-written devices (NMOS {INV_NMOS_W_UM} um, PMOS {INV_PMOS_W_UM} um, "
               f"L = {INV_L_UM} um) driving four copies of itself, with no wire. Its input comes from a "
               "copy that also drives a fan-out of four.\n")
    out.append("| Corner | tpHL (ps) | tpLH (ps) | Mean (ps) |")
    out.append("|---|---|---|---|")
    for corner, tphl, tplh in fo4_rows:
        out.append(f"| {corner} | {tphl:.1f} | {tplh:.1f} | {(tphl + tplh) / 2:.1f} |")
    out.append("")
    return "\n".join(out)


def main():
    if not MOS_LIB.is_file():
        print(f"model library not found: {MOS_LIB}", file=sys.stderr)
        return 1
    try:
        with tempfile.TemporaryDirectory(prefix="device_tables_") as folder:
            workdir = Path(folder)
            shutil.copy(NGSPICE_DIR / ".spiceinit", workdir / ".spiceinit")
            clamp_rows = clamp_sweep(workdir)
            gmid_tables = gmid_sweep(workdir)
            fo4_rows = []
            for corner, process, vdd, temperature in CORNERS:
                tphl, tplh = fo4_delay(workdir, corner, process, vdd, temperature)
                fo4_rows.append((corner, tphl, tplh))
    except SimulationError as error:
        print(error, file=sys.stderr)
        return 1
    OUTPUT.parent.mkdir(parents=True, exist_ok=True)
    OUTPUT.write_text(write_report(clamp_rows, gmid_tables, fo4_rows))
    print(f"wrote {OUTPUT.relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
