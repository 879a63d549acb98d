"""ngspice decks of the model bench, each on the extracted column core of one corner."""

import os
import sys
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
from column_benches import pwl  # noqa: E402  (the column testbenches' own PWL writer, 100 ps edges)
ROWS = 16
FAR, NEAR = ROWS - 1, ROWS - 2         # read 0 from the farthest row, read 1 from its neighbour
STORED = [1] * FAR + [0]                # as in the read testbench
PERIOD = 10.0                           # ns
FIRST_EDGE = 1.0                        # ns
EDGE = 0.1                              # ns, source edges
MAX_STEP = 0.5                          # ns


def stdcell_spice():
    return Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"


def moslv_parameters():
    return Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/models/sg13g2_moslv_parm.lib"


@dataclass
class Setting:
    """Where a corner's decks get their models and core, and the corner's supply."""

    header: Path
    netlist: Path
    vdd: float


def preamble(title, setting, *blocks):
    lines = [f"* {title}", f".include {setting.header}", f".include {setting.netlist}"]
    lines += [f".include {ROOT / 'circuits' / block}.sp" for block in blocks]
    lines += [f".include {stdcell_spice()}", ""]
    return lines




def supplies():
    return [
        "VDD vdd 0 {vdd}",
        "",
        "* bench current, 10 uA with 10 MOhm and 1 pF across it",
        "IBIAS vdd ibias 10u",
        "RIBIAS vdd ibias 10meg",
        "CIBIAS vdd ibias 1p",
        "",
    ]


def stored_words(prefix):
    return ".ic " + " ".join(f"v({prefix}xcell{row}_q)={{{STORED[row]}*vdd}} v({prefix}xcell{row}_qb)={{{1 - STORED[row]}*vdd}}"
                             for row in range(ROWS))


def column_subcircuit():
    """The column of circuits/datasensecolumn.sp with its blocks included here, the core left to the extracted netlist."""
    lines = []
    for line in (ROOT / "circuits/datasensecolumn.sp").read_text().splitlines():
        if line.lower().startswith(".include"):
            continue
        lines.append(line)
    return lines


def total(devices, instance, quantity):
    """Sum over a device's fingers; the kit model reports currents in its own orientation."""
    return " + ".join(f"abs({device.probe(instance, quantity)})" for device in devices)


def edge(index):
    return FIRST_EDGE + index * PERIOD


# Column read
# Three reads with the sequencer and row decoder: a warm-up read of 1, then the two compared
# reads, each after a read of the opposite value.
COLUMN_READS = [(NEAR, 1), (FAR, 0), (NEAR, 1)]
COMPARED = {0: 1, 1: 2}                 # read value: index of its access


def column(setting, core):
    lines = preamble("model: column reads of 0 and 1 on the extracted core, sequencer timing", setting,
                     "row_decoder", "clamp_bias", "other_columns")
    lines.insert(-2, f".include {ROOT / 'build/sequencer/sequencer.sp'}")
    lines += column_subcircuit() + [""] + supplies()

    # inputs through kit buffers
    rows = [(0.0, COLUMN_READS[0][0])] + [(edge(index) - PERIOD / 2, row) for index, (row, _) in enumerate(COLUMN_READS)]
    lines.append("* inputs, each through a kit buffer")
    for bit in range(4):
        points = [(time, "{vdd}" if row >> bit & 1 else "0") for time, row in rows]
        lines += [pwl(f"VA{bit}", f"a{bit}_src", points), f"XBA{bit} a{bit} a{bit}_src vdd 0 sg13g2_buf_2"]
    for name in ("we", "d", "tm"):
        lines += [f"V{name.upper()} {name}_src 0 dc 0", f"XB{name.upper()} {name} {name}_src vdd 0 sg13g2_buf_2"]
    clock = [(0.0, "0")]
    for index in range(len(COLUMN_READS)):
        clock += [(edge(index) - EDGE / 2, "{vdd}"), (edge(index) + PERIOD / 2 - EDGE / 2, "0")]
    lines += [pwl("VCLK", "clk_src", clock), "XBCLK clk clk_src vdd 0 sg13g2_buf_4", ""]

    wordlines = " ".join(f"wl{row}" for row in range(ROWS))
    lines += [
        "* test pads at VDD behind the tester's 50 Ohm and 2 pF",
        "VTPA tpa_src 0 dc {vdd}", "RTPA tpa_src tpa 50", "CTPA tpa 0 2p",
        "VTPB tpb_src 0 dc {vdd}", "RTPB tpb_src tpb 50", "CTPB tpb 0 2p",
        "",
        f"XDUT clk a0 a1 a2 a3 we d tm tpa tpb ibias q rdy vdd 0 {wordlines} vclamp pre_n sae rst wrs d_r tme datasensecolumn",
        f"XREST {wordlines} vclamp rst wrs d_other pre_n sae tme tpa tpb vdd 0 other_columns",
        "XDOTHER d_other d_r vdd 0 sg13g2_inv_1",
        "CQ q 0 20f",
        "",
        stored_words("xdut.xcore."),
        ".options rshunt=1e12 klu",
        "",
    ]

    # vectors and measures
    instance = "xdut.xcore"
    half, vdd = setting.vdd / 2, setting.vdd
    saved = ["v(vdd)", "v(sae)", "v(pre_n)", f"v(wl{NEAR})", f"v(wl{FAR})"]
    saved += [f"v({instance}.{net})" for net in ("sl", "slb", "bl", "blb", "xsa_xl", "xsa_xr", "xsa_tail", "xsa_head")]
    vectors = {}
    for side in (0, 1):
        vectors[f"clamp{side}"] = total(core.clamp(side), instance, "ids")
        saved += [device.probe(instance, "ids") for device in core.clamp(side)]
    for side, node in ((0, "sl"), (1, "slb")):
        # charge leaving the latch node through every channel on it, the floating latch tail and head included
        terms = []
        for device, other in core.on_node(node):
            other_net = "vdd" if other.upper() == "VDD" else "0" if other.upper() == "VSS" else f"{instance}.{other}"
            other_vector = "0" if other_net == "0" else f"v({other_net})"
            if other_net not in ("vdd", "0"):
                saved.append(other_vector)
            drop = f"(v({instance}.{node}) - {other_vector})"
            terms.append(f"abs({device.probe(instance, 'ids')}) * {drop} / (abs({drop}) + 1e-6)")
            saved.append(device.probe(instance, "ids"))
        vectors[f"leaving{side}"] = " + ".join(terms)
    saved = list(dict.fromkeys(saved))
    stop = edge(len(COLUMN_READS) - 1) + 4.5
    control = [".control", "save " + " ".join(saved), f"tran 20p {stop:.1f}n 0 {MAX_STEP}n"]
    control += [f"let {name} = {expression}" for name, expression in vectors.items()]
    control.append("let leaving = leaving0 - leaving1")
    control.append("let leaving_both = leaving0 + leaving1")
    for value, index in COMPARED.items():
        start = edge(index)
        row = COLUMN_READS[index][0]
        read_node, other_node = ("sl", "slb") if value == 0 else ("slb", "sl")
        read_line = "bl" if value == 0 else "blb"
        window = f"from={start}n to={start + 4.4}n"
        control += [
            f"* read of {value}",
            f"meas tran t_wl_{value} when v(wl{row})={half} rise=1 {window}",
            f"meas tran t_sae_{value} when v(sae)={half} rise=1 {window}",
            f"meas tran t_pre_{value} when v(pre_n)={0.98 * vdd} rise=1 {window}",
            f"meas tran t_quiet_{value} when v(sae)={0.05 * vdd} rise=1 {window}",
            f"meas tran read_sae_{value} find v({instance}.{read_node}) when v(sae)={half} rise=1 {window}",
            f"meas tran other_sae_{value} find v({instance}.{other_node}) when v(sae)={half} rise=1 {window}",
            f"let dv_column_{value} = other_sae_{value} - read_sae_{value}",
            f"let t_sense_{value} = t_sae_{value} - t_wl_{value}",
            f"meas tran i_tail_{value} find clamp{value} at=$&t_wl_{value}",
            f"meas tran v_bl_wl_{value} find v({instance}.{read_line}) at=$&t_wl_{value}",
            f"meas tran v_start_{value} find v({instance}.{read_node}) at=$&t_wl_{value}",
            f"meas tran v_other_{value} find v({instance}.{other_node}) at=$&t_wl_{value}",
            # restore: the read bitline rises from 0.2 VDD to its level at wordline rise on its clamp's current
            f"meas tran t_lift_{value} when v({instance}.{read_line})={0.2 * vdd} rise=1 {window}",
            f"meas tran q_lift_{value} integ clamp{value} from=$&t_lift_{value} to=$&t_wl_{value}",
            f"let c_bl_{value} = q_lift_{value} / (v_bl_wl_{value} - {0.2 * vdd})",
            # differential charge on the latch nodes from their release to sense enable
            f"meas tran sl_start_{value} find v({instance}.sl) at=$&t_pre_{value}",
            f"meas tran slb_start_{value} find v({instance}.slb) at=$&t_pre_{value}",
            f"meas tran sl_end_{value} find v({instance}.sl) at=$&t_quiet_{value}",
            f"meas tran slb_end_{value} find v({instance}.slb) at=$&t_quiet_{value}",
            f"meas tran q_diff_{value} integ leaving from=$&t_pre_{value} to=$&t_quiet_{value}",
            f"let c_dm_{value} = q_diff_{value} / ((sl_start_{value} - sl_end_{value}) - (slb_start_{value} - slb_end_{value}))",
            # and their common-mode charge balance over the same span
            f"meas tran q_both_{value} integ leaving_both from=$&t_pre_{value} to=$&t_quiet_{value}",
            f"let c_cm_{value} = q_both_{value} / ((sl_start_{value} - sl_end_{value}) + (slb_start_{value} - slb_end_{value}))",
        ]
    names = []
    for value in (0, 1):
        names += [f"{name}_{value}" for name in COLUMN_NAMES]
    control += ["print " + " ".join(names), ".endc", ".end"]
    return lines + control


COLUMN_NAMES = ("dv_column", "t_sense", "i_tail", "v_bl_wl", "v_start", "v_other", "c_bl", "c_dm", "c_cm")


# Static read
# One wordline after the other is held high with the latch nodes precharged, so the read clamp
# carries the cell current at its own bitline level. The cells are set by .ic, which an
# operating point alone would not keep with the wordline high.
# Each wordline then comes on once more and the precharge lets its latch node go, which then falls
# through the isolation device on the clamp's current. The bench reads the isolation device's
# square law from this fall, over the span that the latch node covers in a read, and the
# clamp-side node's capacitance from the charge that the clamp takes from it meanwhile.
# While each wordline first comes on, the bitline falls to its level with the latch node held by
# the precharge; the charge that the clamp then takes from its clamp-side node beyond the
# isolation device's current gives the clamp's drain charge against its source.
STATIC_HOLD = 4.0                       # ns, each wordline's time high
RELEASE_SETTLE = 2.0                    # ns, wordline high before the precharge lets go
RELEASE_HOLD = 3.0                      # ns, latch node falling


def hold_window(value):
    """(start, stop) in ns of the first time the wordline of the read of value is high in the static deck."""
    on = 0.3 + value * (STATIC_HOLD + 0.5)
    return on, on + STATIC_HOLD - 0.1


def release_window(value):
    """(start, stop) in ns of the latch node's fall for the read of value in the static deck."""
    near_on = 0.3 + STATIC_HOLD + 0.5
    on = near_on + STATIC_HOLD + 0.5 + value * (RELEASE_SETTLE + RELEASE_HOLD + 0.5)
    return on + RELEASE_SETTLE, on + RELEASE_SETTLE + RELEASE_HOLD


def static(setting, core):
    lines = preamble("model: static read of 0 and 1 on the extracted core", setting, "clamp_bias", "other_columns")
    lines += supplies()
    far_on, near_on = (hold_window(value)[0] for value in (0, 1))
    release = {value: release_window(value)[0] for value in (0, 1)}
    release_on = {value: start - RELEASE_SETTLE for value, start in release.items()}
    precharge = [(0.0, "0")]
    for value in (0, 1):
        precharge += [(release[value], "{vdd}"), (release[value] + RELEASE_HOLD, "0")]
    lines += [
        "XBIAS ibias vclamp vdd 0 clamp_bias",
        "",
        "* strobes through kit buffers: precharge on but for the releases, reset, sense enable and test gates off",
        pwl("VPRE", "pre_src", precharge), "XBPRE pre_n pre_src vdd 0 sg13g2_buf_4",
        "VRST rst_src 0 dc 0", "XBRST rst rst_src vdd 0 sg13g2_buf_4",
        "VSAE sae_src 0 dc 0", "XBSAE sae sae_src vdd 0 sg13g2_buf_4",
        pwl("VWLF", "wlf_src", [(0.0, "0"), (far_on, "{vdd}"), (far_on + STATIC_HOLD, "0"),
                                (release_on[0], "{vdd}"), (release[0] + RELEASE_HOLD, "0")]),
        f"XBWLF wl{FAR} wlf_src vdd 0 sg13g2_buf_4",
        pwl("VWLN", "wln_src", [(0.0, "0"), (near_on, "{vdd}"), (near_on + STATIC_HOLD, "0"),
                                (release_on[1], "{vdd}"), (release[1] + RELEASE_HOLD, "0")]),
        f"XBWLN wl{NEAR} wln_src vdd 0 sg13g2_buf_4",
        "VTPA tpa_src 0 dc {vdd}", "RTPA tpa_src tpa 50",
        "VTPB tpb_src 0 dc {vdd}", "RTPB tpb_src tpb 50",
        "",
    ]
    wordlines = ["0"] * ROWS
    wordlines[FAR], wordlines[NEAR] = f"wl{FAR}", f"wl{NEAR}"
    lines += [
        f"XCORE {' '.join(wordlines)} vclamp sae pre_n rst 0 0 0 tpa tpb out outb vdd 0 column_core",
        f"XREST {' '.join(wordlines)} vclamp rst 0 0 pre_n sae 0 tpa tpb vdd 0 other_columns",
        "",
        stored_words("xcore."),
        ".options rshunt=1e12 klu",
        "",
    ]
    saved, control = [], []
    for value, row in ((0, FAR), (1, NEAR)):
        line, storage = ("bl", f"xcell{row}_q") if value == 0 else ("blb", f"xcell{row}_qb")
        node, inner = ("sl", "xsa_xl") if value == 0 else ("slb", "xsa_xr")
        clamp, access, isolation = core.clamp(value), core.access(row, value), core.isolation(value)
        probes = [device.probe("xcore", "ids") for device in access + clamp + isolation]
        probes += [device.probe("xcore", "gm") for device in clamp] + [clamp[0].probe("xcore", "vdss")]
        saved += probes + [f"v(xcore.{line})", f"v(xcore.{storage})", f"v(xcore.{node})", f"v(xcore.{inner})"]
        at = f"at={hold_window(value)[1]:.2f}n"
        control += [
            f"let cell{value} = {total(access, 'xcore', 'ids')}",
            f"let gm{value} = {total(clamp, 'xcore', 'gm')}",
            f"let clamp{value} = {total(clamp, 'xcore', 'ids')}",
            f"let iso{value} = {total(isolation, 'xcore', 'ids')}",
            f"meas tran i_cell_{value} find cell{value} {at}",
            f"meas tran g_m_{value} find gm{value} {at}",
            f"meas tran v_dsat_{value} find {clamp[0].probe('xcore', 'vdss')} {at}",
            f"meas tran v_bl_{value} find v(xcore.{line}) {at}",
            f"meas tran v_store_{value} find v(xcore.{storage}) {at}",
            f"wrdata static_{value}.txt v(xcore.{node}) v(xcore.{inner}) iso{value} clamp{value} v(xcore.{line})",
        ]
    stop = release[1] + RELEASE_HOLD + 0.2
    control = [".control", "save " + " ".join(saved), f"tran 20p {stop:.1f}n 0 {MAX_STEP}n"] + control
    control.append("print " + " ".join(f"{name}_{value}" for value in (0, 1) for name in STATIC_NAMES))
    return lines + control + [".endc", ".end"]


STATIC_NAMES = ("i_cell", "g_m", "v_dsat", "v_bl", "v_store")


# Latch
# The latch fires in test mode on a pad differential, with the strobes of the offset testbench.
# Its four devices take their threshold and mobility shifts from deck parameters through
# shifted_devices(), each the kit's own device card with delvto and factuo opened up, as
# the kit's mismatch library does.
LATCH_STOP = 3.4                        # ns, long enough to regenerate at ss and -40 C
PAD_BOUND = 0.06                        # V, pad differential searched
PAD_STEPS = 12
PAD_STEP = 0.002                        # V, pad differential over the trip point for the gain run


def shifted_devices():
    lines = []
    for kind in ("nmos", "pmos"):
        lines += [
            f".subckt sg13_lv_{kind}_shifted d g s b w=0.35u l=0.34u ng=1 m=1 as=0 ad=0 pd=0 ps=0 trise=0 rfmode=0 pre_layout=1 dvt=0 fuo=1",
            f".include {moslv_parameters()}",
            f"Nsg13_lv_{kind} d g s b sg13g2_lv_{kind}_psp w=w l=l as=as ad=ad pd=pd ps=ps nf=ng mult=m dta=trise ngcon=2 delvto=dvt factuo=fuo",
            ".ends",
        ]
    return lines


def shifted_netlist(text, core):
    """The extracted core with every finger of the four latch devices on its shifted card."""
    fingers = {device.name: name for name, devices in core.latch().items() for device in devices}
    lines = []
    for line in text.splitlines():
        words = line.split()
        if words and words[0] in fingers:
            name = fingers[words[0]]
            words[5] = words[5] + "_shifted"
            words += [f"dvt={{dvt_{name}}}", f"fuo={{fuo_{name}}}"]
            line = " ".join(words)
        lines.append(line)
    return "\n".join(lines) + "\n"


def latch(setting, netlist, core, shifts):
    """shifts: (label, parameter, value) for each perturbed run after the trip search."""
    lines = [f"* model: latch trip, gain, regeneration and device sensitivities on the extracted core",
             f".include {setting.header}", f".include {netlist}"]
    lines += [f".include {ROOT / 'circuits' / block}.sp" for block in ("clamp_bias", "other_columns")]
    lines += [f".include {stdcell_spice()}", ""] + shifted_devices() + [""]
    names = [f"{quantity}_{device}" for device in core.latch() for quantity in ("dvt", "fuo")]
    lines.append(".param " + " ".join(f"{name}={0 if name.startswith('dvt') else 1}" for name in names))
    lines += supplies() + [
        "XBIAS ibias vclamp vdd 0 clamp_bias",
        "",
        "* test pads at 0.4 VDD through the tester's 50 Ohm and 2 pF, VDIFP and VDIFN carry the differential",
        "VCM cm 0 {0.4*vdd}",
        "VDIFP cmp cm dc 0", "VDIFN cmn cm dc 0",
        "RTPA cmp tpa 50", "RTPB cmn tpb 50", "CTPA tpa 0 2p", "CTPB tpb 0 2p",
        "",
        "* strobes of one test-mode access through kit buffers, as in the offset testbench",
        "VRST rst_src 0 pwl(0 0 0.05n 0 0.15n {vdd} 0.45n {vdd} 0.55n 0)",
        "VPRE pre_src 0 pwl(0 {vdd} 0.05n {vdd} 0.15n 0 0.85n 0 0.95n {vdd})",
        "VTME tme_src 0 pwl(0 0 0.45n 0 0.55n {vdd})",
        "VSAE sae_src 0 pwl(0 0 1.65n 0 1.75n {vdd})",
        "XBRST rst rst_src vdd 0 sg13g2_buf_4",
        "XBPRE pre_n pre_src vdd 0 sg13g2_buf_4",
        "XBTME tme tme_src vdd 0 sg13g2_buf_4",
        "XBSAE sae sae_src vdd 0 sg13g2_buf_4",
        "",
        "XCORE 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 vclamp sae pre_n rst 0 0 tme tpa tpb out outb vdd 0 column_core",
        "XREST 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 vclamp rst 0 0 pre_n sae tme tpa tpb vdd 0 other_columns",
        "XCSAE sae 0 cparasitic c=6f", "XCPRE pre_n 0 cparasitic c=6f", "XCRST rst 0 cparasitic c=6f",
        "XCTME tme 0 cparasitic c=6f", "XCVCL vclamp 0 cparasitic c=10f", "XCOUT out 0 cparasitic c=4f",
        "XCOUTB outb 0 cparasitic c=4f",
        "",
        ".ic " + " ".join(f"v(xcore.xcell{row}_q)=0" for row in range(ROWS)),
        ".options klu",
        "",
    ]
    half = setting.vdd / 2
    tran = f"tran 10p {LATCH_STOP}n 0 20p"
    control = [
        ".control",
        "save v(out) v(outb) v(sae) v(xcore.sl) v(xcore.slb)",
        f"let lo = {-PAD_BOUND}",
        f"let hi = {PAD_BOUND}",
        "let ones = 0",
        "let zeros = 0",
        "let step = 0",
        f"while step < {PAD_STEPS}",
        "  let mid = (lo + hi) / 2",
        "  alter vdifp dc = $&mid / 2",
        "  alter vdifn dc = -$&mid / 2",
        f"  {tran}",
        f"  meas tran vout find v(out) at={LATCH_STOP - 0.05}n",
        f"  meas tran voutb find v(outb) at={LATCH_STOP - 0.05}n",
        "  if vout > voutb",
        "    let hi = mid",
        "    let ones = ones + 1",
        "  else",
        "    let lo = mid",
        "    let zeros = zeros + 1",
        "  end",
        "  destroy all",
        "  let step = step + 1",
        "end",
        "if ones = 0 or zeros = 0",
        f'  echo "Error: the trip search ended at its bound of {1000 * PAD_BOUND:g} mV at the pads"',
        "else",
        "  let trip = (lo + hi) / 2",
        "  print trip",
    ]
    runs = [("trip", None, None), ("gain", None, None)] + list(shifts)
    for label, parameter, value in runs:
        pad = "trip + " + str(PAD_STEP) if label == "gain" else "trip"
        if parameter is not None:
            control += [f"  alterparam {parameter} = {value}", "  reset"]
        control += [
            f"  let pad = {pad}",
            "  alter vdifp dc = $&pad / 2",
            "  alter vdifn dc = -$&pad / 2",
            f"  {tran}",
            f"  meas tran t_sae_{label} when v(sae)={half} rise=1 from=1.5n to=2.2n",
            f"  meas tran sl_{label} find v(xcore.sl) when v(sae)={half} rise=1 from=1.5n to=2.2n",
            f"  meas tran slb_{label} find v(xcore.slb) when v(sae)={half} rise=1 from=1.5n to=2.2n",
            f"  let latch_{label} = v(xcore.sl) - v(xcore.slb)",
            f"  wrdata latch_{label}.txt latch_{label}",
            "  destroy all",
        ]
        if parameter is not None:
            nominal = 0 if parameter.startswith("dvt") else 1
            control += [f"  alterparam {parameter} = {nominal}", "  reset"]
    control += ["end", ".endc", ".end"]
    return lines + control


# Latch noise
# The precharge holds both latch nodes at VDD, and .noise of their differential then gives the
# kT/C noise that the nodes keep when PRE_N lets them go. The regenerating latch adds noise of
# the same order, which a .noise run cannot give because the latch is not a stationary circuit,
# so the figure is an estimate.
def noise(setting, core):
    lines = preamble("model: latch-node noise with the precharge on, on the extracted core", setting, "clamp_bias", "other_columns")
    lines += [line.replace("VDD vdd 0 {vdd}", "VDD vdd 0 dc {vdd} ac 1") for line in supplies()] + [
        "XBIAS ibias vclamp vdd 0 clamp_bias",
        "VPRE pre_src 0 dc 0", "XBPRE pre_n pre_src vdd 0 sg13g2_buf_4",
        "VRST rst_src 0 dc 0", "XBRST rst rst_src vdd 0 sg13g2_buf_4",
        "VSAE sae_src 0 dc 0", "XBSAE sae sae_src vdd 0 sg13g2_buf_4",
        "VTPA tpa_src 0 dc {vdd}", "RTPA tpa_src tpa 50",
        "VTPB tpb_src 0 dc {vdd}", "RTPB tpb_src tpb 50",
        "XCORE 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 vclamp sae pre_n rst 0 0 0 tpa tpb out outb vdd 0 column_core",
        "XREST 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 vclamp rst 0 0 pre_n sae 0 tpa tpb vdd 0 other_columns",
        ".nodeset " + " ".join(f"v(xcore.xcell{row}_q)=0 v(xcore.xcell{row}_qb)={{vdd}}" for row in range(ROWS)),
        "* Sparse: ngspice has no noise analysis with KLU",
        ".options rshunt=1e12",
        "",
        ".control",
        "op",
        "let v_sl_held = v(xcore.sl)",
        "let v_slb_held = v(xcore.slb)",
        "print v_sl_held v_slb_held",
        "noise v(xcore.sl, xcore.slb) vdd dec 20 1e3 1e12",
        "setplot noise1",
        "wrdata noise_spectrum.txt onoise_spectrum",
        ".endc",
        ".end",
    ]
    return lines
