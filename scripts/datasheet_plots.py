#!/usr/bin/env python3
"""Datasheet plots from the decks of a signoff run: read waveforms, latch-node differential and butterfly.

Each deck is the one signoff wrote (run.sp and cells.spice in its run folder), run again here by
ngspice with a raw file, so the plots show exactly the netlist that was signed off.
"""

import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import column_benches  # noqa: E402
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
OSDI = PDK_ROOT / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"

READ_NODES = ["v(clk)", "v(wl15)", "v(sae)", "v(xdut.xcore.sl)", "v(xdut.xcore.slb)",
              "v(xdut.xcore.bl)", "v(xdut.xcore.blb)", "v(q)"]
BUTTERFLY_NODES = ["v(xforceq.q)", "v(xforceq.qb)", "v(xforceqb.q)", "v(xforceqb.qb)"]


class PlotError(Exception):
    pass


def read_raw(path):
    """Vectors of an ngspice binary raw file, one dict per plot, in the order written."""
    data = path.read_bytes()
    plots, offset = [], 0
    while offset < len(data):
        header = {}
        names = []
        while True:
            end = data.index(b"\n", offset)
            line = data[offset:end].decode("latin-1")
            offset = end + 1
            if line.startswith("Binary:"):
                break
            if line.startswith("\t") or line.startswith(" "):
                names.append(line.split()[1])
                continue
            key, _, value = line.partition(":")
            header[key.strip()] = value.strip()
        count, points = int(header["No. Variables"]), int(header["No. Points"])
        if "complex" in header.get("Flags", ""):
            raise PlotError(f"{path}: complex data is not read here")
        size = count * points * 8
        values = np.frombuffer(data[offset:offset + size], dtype="<f8")
        if values.size != count * points:
            raise PlotError(f"{path}: the raw file ends early")
        offset += size
        table = values.reshape(points, count)
        plots.append({names[i].lower(): table[:, i] for i in range(count)})
    if not plots:
        raise PlotError(f"{path}: no plot in the raw file")
    return plots


def rerun(source, folder, edit, raw_file=True):
    """Copies a signoff run folder, edits its deck and runs it again with a raw file."""
    if not (source / "run.sp").is_file() or not (source / "cells.spice").is_file():
        raise PlotError(f"{source}: no run.sp and cells.spice; run the bench with signoff first")
    deck = edit((source / "run.sp").read_text())
    cells = (source / "cells.spice").read_text()
    raw = folder / "wave.raw"
    if raw_file and raw.is_file() and (folder / "run.sp").read_text() == deck and (folder / "cells.spice").read_text() == cells:
        # the same deck and netlist ran already
        return read_raw(raw)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / "cells.spice").write_text(cells)
    (folder / "run.sp").write_text(deck)
    init = [f"osdi {path}" for path in sorted(OSDI.glob("*.osdi"))] + ["set num_threads=1"]
    (folder / ".spiceinit").write_text("\n".join(init) + "\n")
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder), PDK="ihp-sg13g2")
    command = ["ngspice", "-b"] + (["-r", "wave.raw"] if raw_file else []) + ["run.sp"]
    result = subprocess.run(command, cwd=folder, env=environment,
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    (folder / "run.log").write_text(result.stdout)
    if result.returncode != 0 or (raw_file and not raw.is_file()):
        raise PlotError(f"{folder}: ngspice failed, see run.log")
    return read_raw(raw) if raw_file else None


def read_deck(text):
    text = re.sub(r"^\.save .*$", ".save " + " ".join(READ_NODES), text, flags=re.M)
    if ".save " not in text:
        raise PlotError("the read deck has no .save line")
    return text


def butterfly_deck(text):
    """Writes the half-cell curves of each DC sweep of the snm deck's control block."""
    lines, sweeps = [], 0
    for line in text.splitlines():
        lines.append(line)
        if line.startswith("save "):
            lines[-1] = line + " " + " ".join(BUTTERFLY_NODES)
        if line.startswith("dc vshift"):
            sweeps += 1
            lines.append(f"write butterfly{sweeps}.raw " + " ".join(BUTTERFLY_NODES))
    if sweeps == 0:
        raise PlotError("the snm deck has no dc sweep of vshift")
    return "\n".join(lines) + "\n"


def cycle_tagged(tag):
    """Index of the read testbench's one access with this tag, from the generator of that testbench."""
    found = [index for index, cycle in enumerate(column_benches.read_cycles()) if tag in cycle.tags]
    if len(found) != 1:
        raise PlotError(f"the read testbench has {len(found)} accesses tagged {tag!r}, one expected")
    return found[0]


def cycle_start(time, clock, index):
    """Time of the index-th rising clock edge, counted from 0."""
    level = 0.5 * clock.max()
    rising = np.flatnonzero((clock[:-1] < level) & (clock[1:] >= level))
    if len(rising) <= index:
        raise PlotError(f"the read run has fewer than {index + 1} clock edges")
    return time[rising[index]]


def finish(figure, axis, title, output):
    axis.grid(alpha=0.3)
    axis.legend(fontsize=7)
    axis.set_title(title, fontsize=9)
    figure.tight_layout()
    figure.savefig(output, dpi=90)
    plt.close(figure)


def plot_read(plots, output_wave, output_diff, corner, cycles):
    wave = plots[-1]
    missing = [name for name in READ_NODES if name not in wave]
    if missing:
        raise PlotError("the read run saved no " + ", ".join(missing))
    time = wave["time"] if "time" in wave else None
    if time is None:
        raise PlotError("the read run has no time vector")
    clock = wave["v(clk)"]

    start = cycle_start(time, clock, cycles[0])
    keep = (time >= start) & (time <= start + 6e-9)
    figure, axes = plt.subplots(3, 1, figsize=(6.4, 5.6), sharex=True)
    t = (time[keep] - start) * 1e9
    for name, label in (("v(clk)", "CLK"), ("v(wl15)", "WL15"), ("v(sae)", "SAE"), ("v(q)", "Q")):
        axes[0].plot(t, wave[name][keep], label=label)
    for name, label in (("v(xdut.xcore.bl)", "BL"), ("v(xdut.xcore.blb)", "BLB")):
        axes[1].plot(t, wave[name][keep], label=label)
    for name, label in (("v(xdut.xcore.sl)", "SL"), ("v(xdut.xcore.slb)", "SLB")):
        axes[2].plot(t, wave[name][keep], label=label)
    for axis, title in zip(axes, ("controls and data out", "bitlines", "latch nodes")):
        axis.set_ylabel("V")
        axis.set_title(title, fontsize=9)
        axis.legend(fontsize=7, loc="right")
        axis.grid(alpha=0.3)
    axes[2].set_xlabel("time from the clock edge (ns)")
    figure.suptitle(f"Read of 0 from row 15 after a read of 1, extracted core, {corner}", fontsize=9)
    figure.tight_layout()
    figure.savefig(output_wave, dpi=90)
    plt.close(figure)

    figure, axis = plt.subplots(figsize=(6.4, 3.2))
    for index, label in zip(cycles, ("read of 0", "read of 1")):
        start = cycle_start(time, clock, index)
        keep = (time >= start) & (time <= start + 4e-9)
        diff = wave["v(xdut.xcore.slb)"][keep] - wave["v(xdut.xcore.sl)"][keep]
        axis.plot((time[keep] - start) * 1e9, 1000 * np.abs(diff), label=label)
    axis.axhline(100, color="grey", linestyle="--", linewidth=0.8)
    axis.set_xlabel("time from the clock edge (ns)")
    axis.set_ylabel("|SL - SLB| (mV)")
    axis.set_ylim(0, 400)
    finish(figure, axis, f"Latch-node differential, extracted core, {corner}", output_diff)


def plot_butterfly(folder, output, corner):
    figure, axis = plt.subplots(figsize=(4.2, 4.2))
    labels = ("bitlines at the restore level", "bitlines at V_BL")
    for index, label in enumerate(labels, start=1):
        path = folder / f"butterfly{index}.raw"
        if not path.is_file():
            raise PlotError(f"{path}: the snm run wrote no butterfly")
        sweep = read_raw(path)[-1]
        line, = axis.plot(sweep["v(xforceq.q)"], sweep["v(xforceq.qb)"], label=label)
        axis.plot(sweep["v(xforceqb.q)"], sweep["v(xforceqb.qb)"], color=line.get_color())
    axis.set_xlabel("Q (V)")
    axis.set_ylabel("QB (V)")
    axis.set_aspect("equal")
    finish(figure, axis, f"Read butterfly, {corner}", output)


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("runs", type=Path, help="a signoff output folder with spec/read and spec/snm")
    parser.add_argument("--read-corner", default="ss_1v08_m40C")
    parser.add_argument("--snm-corner", default="fs_1v08_125C")
    args = parser.parse_args(argv)
    work = ROOT / "build" / "plots"
    try:
        plots = rerun(args.runs / "spec" / "read" / args.read_corner, work / "read", read_deck)
        plot_read(plots, ROOT / "doc" / "read_waveform.png", ROOT / "doc" / "latch_differential.png",
                  args.read_corner, (cycle_tagged("read of 0 after a read of 1"), cycle_tagged("read of 1 after a read of 0")))
        rerun(args.runs / "spec" / "snm" / args.snm_corner, work / "snm", butterfly_deck, raw_file=False)
        plot_butterfly(work / "snm", ROOT / "doc" / "read_butterfly.png", args.snm_corner)
    except (PlotError, OSError, KeyError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print("wrote doc/read_waveform.png, doc/latch_differential.png and doc/read_butterfly.png")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
