#!/usr/bin/env python3
# Column core layout: bitcell, precharge, sense_amp, write_driver and column_core
import os
import sys

import pya

KIT_PYTHON = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "python")
sys.path[:0] = [KIT_PYTHON, os.path.join(KIT_PYTHON, "pycell4klayout-api", "source", "python")]
import sg13g2_pycell_lib  # noqa: E402,F401  (registers the SG13_dev library)

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
GDS = os.path.join(ROOT, "build", "layout", "column_core.gds")
PNG = os.path.join(ROOT, "doc", "column_core.png")

# device sizes (type, w um, l um, fingers), as in circuits/*.sp
SIZES = {
    # bitcell
    "XMDL": ("nmos", 0.7, 0.13, 1),
    "XMUL": ("pmos", 0.15, 0.27, 1),
    "XMAL": ("nmos", 0.15, 0.7, 1),
    # precharge
    "XMP1": ("pmos", 1.5, 0.13, 1),
    "XMP2": ("pmos", 1.5, 0.13, 1),
    "XMEQ": ("pmos", 0.6, 0.13, 1),
    # sense_amp
    "XMCL": ("nmos", 2.0, 1.0, 1),
    "XMCR": ("nmos", 2.0, 1.0, 1),
    "XMIL": ("pmos", 2.5, 0.13, 2),
    "XMIR": ("pmos", 2.5, 0.13, 2),
    "XMNL": ("nmos", 2.0, 0.42, 1),
    "XMNR": ("nmos", 2.0, 0.42, 1),
    "XMPL": ("pmos", 1.5, 0.4, 1),
    "XMPR": ("pmos", 1.5, 0.4, 1),
    "XMBN": ("nmos", 1.0, 0.13, 1),
    "XMBP": ("pmos", 1.5, 0.13, 1),
    "XMSN": ("nmos", 1.0, 0.13, 1),
    "XMSP": ("pmos", 2.0, 0.13, 1),
    "XMKSN": ("nmos", 1.5, 0.13, 1),
    "XMKRN": ("nmos", 1.5, 0.13, 1),
    "XMKSP": ("pmos", 1.5, 0.13, 1),
    "XMKRP": ("pmos", 1.5, 0.13, 1),
    "XMT": ("nmos", 4.0, 0.13, 2),
    "XMH": ("pmos", 4.0, 0.13, 2),
    "XMOPLE": ("pmos", 2.0, 0.13, 1),
    "XMOPL": ("pmos", 2.0, 0.13, 1),
    "XMONL": ("nmos", 0.6, 0.13, 1),
    "XMONLE": ("nmos", 0.3, 0.13, 1),
    "XMOPRE": ("pmos", 2.0, 0.13, 1),
    "XMOPR": ("pmos", 2.0, 0.13, 1),
    "XMONR": ("nmos", 0.6, 0.13, 1),
    "XMONRE": ("nmos", 0.3, 0.13, 1),
    "XMOXL": ("nmos", 0.3, 0.13, 1),
    "XMOXR": ("nmos", 0.3, 0.13, 1),
    # write_driver
    "XMRN": ("nmos", 0.7, 0.13, 1),
    "XMRP": ("pmos", 1.4, 0.13, 1),
    "XMDN": ("nmos", 0.3, 0.13, 1),
    "XMDP": ("pmos", 0.6, 0.13, 1),
    "XMNLA": ("nmos", 0.6, 0.13, 1),
    "XMNLB": ("nmos", 0.6, 0.13, 1),
    "XMPLA": ("pmos", 0.6, 0.13, 1),
    "XMPLB": ("pmos", 0.6, 0.13, 1),
    "XMNRA": ("nmos", 0.6, 0.13, 1),
    "XMNRB": ("nmos", 0.6, 0.13, 1),
    "XMPRA": ("pmos", 0.6, 0.13, 1),
    "XMPRB": ("pmos", 0.6, 0.13, 1),
    "XMGLA": ("nmos", 1.0, 0.13, 1),
    "XMGLB": ("nmos", 1.0, 0.13, 1),
    "XMGLC": ("pmos", 1.5, 0.13, 1),
    "XMGLD": ("pmos", 1.5, 0.13, 1),
    "XMGRA": ("nmos", 1.0, 0.13, 1),
    "XMGRB": ("nmos", 1.0, 0.13, 1),
    "XMGRC": ("pmos", 1.5, 0.13, 1),
    "XMGRD": ("pmos", 1.5, 0.13, 1),
    "XMPDL": ("nmos", 1.5, 0.13, 2),
    "XMPDR": ("nmos", 1.5, 0.13, 2),
    "XMTNA": ("nmos", 3.0, 1.0, 2),
    "XMTNB": ("nmos", 3.0, 1.0, 2),
    "XMTPA": ("pmos", 1.0, 0.13, 1),
    "XMTPB": ("pmos", 1.0, 0.13, 1),
    "XMIN": ("nmos", 0.7, 0.13, 1),
    "XMIP": ("pmos", 1.4, 0.13, 1),
    "XMLN": ("nmos", 1.0, 0.13, 2),
    "XMLP": ("pmos", 3.0, 0.13, 2),
}

# column pitch and the vertical tracks every block keeps
PITCH = 5.8
CENTER = PITCH / 2
BL_X = 0.35
BLB_X = PITCH - BL_X
VSS_X = CENTER - 0.6
VDD_X = CENTER + 0.6
STRAP = 0.5
RAIL = 0.17

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0),
    "pSD": (14, 0), "Metal2": (10, 0), "Via1": (19, 0), "Via2": (29, 0), "Metal3": (30, 0),
    "NWell": (31, 0), "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0),
}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
VIAS = {"Metal1": "Via1", "Metal2": "Via2", "Metal3": "Via3", "Metal4": "Via4"}
PIN = 2
TEXT = 25

layout = pya.Layout()
layout.dbu = 0.001


def nm(value):
    # kit grid is 5 nm
    return int(round(value * 200.0)) * 5


def layer(name, purpose=None):
    number, datatype = LAYERS[name]
    return layout.layer(number, datatype if purpose is None else purpose)


class Device:
    """One placed PCell: its diffusion strips and gates in the block's coordinates."""

    def __init__(self, cell, kind, w, l, ng, x, y, rotate=False, mirror=False):
        params = {"w": "%gu" % w, "l": "%gu" % l, "ng": str(ng)}
        pcell = layout.create_cell(kind, "SG13_dev", params)
        trans = pya.Trans(0, False, 0, 0)
        if rotate:
            trans = pya.Trans(1, False, 0, 0)
        if mirror:
            trans = pya.Trans(pya.Trans.M90) * trans
        # origin is the lower left corner of the diffusion
        activ = pya.Region(pcell.begin_shapes_rec(layer("Activ"))).bbox().transformed(trans)
        trans = pya.Trans(nm(x) - activ.left, nm(y) - activ.bottom) * trans
        instance = cell.cell.insert(pya.CellInstArray(pcell.cell_index(), trans))
        self.strips = sorted(
            [b.transformed(trans) for b in self._boxes(pcell, "Metal1")],
            key=lambda b: (b.bottom, b.left) if rotate else (b.left, b.bottom))
        self.gates = sorted(
            [b.transformed(trans) for b in self._boxes(pcell, "GatPoly")],
            key=lambda b: (b.bottom, b.left) if rotate else (b.left, b.bottom))
        self.activ = pya.Region(pcell.begin_shapes_rec(layer("Activ"))).bbox().transformed(trans)
        instance.flatten()

    @staticmethod
    def _boxes(pcell, name):
        region = pya.Region(pcell.begin_shapes_rec(layer(name))).merged()
        return [polygon.bbox() for polygon in region.each()]

    def strip(self, index):
        return um_box(self.strips[index])

    def gate(self, index=0):
        return um_box(self.gates[index])


def um_box(box):
    return (box.left / 1000.0, box.bottom / 1000.0, box.right / 1000.0, box.top / 1000.0)


def center(box):
    return ((box[0] + box[2]) / 2, (box[1] + box[3]) / 2)


class Block:
    def __init__(self, name):
        self.name = name
        self.cell = layout.create_cell(name)
        self.devices = {}
        self.labels = {}

    def rect(self, name, x1, y1, x2, y2, purpose=None):
        self.cell.shapes(layer(name, purpose)).insert(
            pya.Box(nm(min(x1, x2)), nm(min(y1, y2)), nm(max(x1, x2)), nm(max(y1, y2))))

    def device(self, name, x, y, rotate=False, mirror=False, size=None):
        kind, w, l, ng = SIZES[size or name]
        device = Device(self, kind, w, l, ng, x, y, rotate, mirror)
        self.devices[name] = device
        return device

    def tap(self, kind, x, y, w, l):
        pcell = layout.create_cell(kind, "SG13_dev", {"w": "%gu" % w, "l": "%gu" % l})
        activ = pya.Region(pcell.begin_shapes_rec(layer("Activ"))).bbox()
        trans = pya.Trans(nm(x) - activ.left, nm(y) - activ.bottom)
        self.cell.insert(pya.CellInstArray(pcell.cell_index(), trans)).flatten()
        metal = pya.Region(pcell.begin_shapes_rec(layer("Metal1"))).bbox().transformed(trans)
        return um_box(metal)

    # wires
    def hwire(self, name, x1, x2, y, width):
        self.rect(name, x1, y - width / 2, x2, y + width / 2)

    def vwire(self, name, x, y1, y2, width):
        self.rect(name, x - width / 2, y1, x + width / 2, y2)

    def via(self, bottom, x, y, pads=True, bottom_pad=None, top_pad=None):
        """A via from `bottom` metal to the next one up, with pads that meet the enclosure and area rules."""
        cut = VIAS[bottom]
        top = METALS[METALS.index(bottom) + 1]
        self.rect(cut, x - 0.095, y - 0.095, x + 0.095, y + 0.095)
        if pads:
            for metal, pad in ((bottom, bottom_pad), (top, top_pad)):
                if pad is None:
                    pad = (0.29, 0.31) if metal == "Metal1" else (0.30, 0.50)
                if pad:
                    self.rect(metal, x - pad[0] / 2, y - pad[1] / 2, x + pad[0] / 2, y + pad[1] / 2)

    def stack(self, bottom, top, x, y, pad=(0.5, 0.3)):
        """Vias from `bottom` up to `top` at one point; `pad` is one size for every metal or a dict by metal."""
        start, end = METALS.index(bottom), METALS.index(top)

        def size(metal):
            if isinstance(pad, dict):
                # False leaves a metal without a pad, where a wire already encloses the via
                return pad.get(metal, (0.29, 0.31) if metal == "Metal1" else (0.2, 0.72))
            return (0.29, 0.31) if metal == "Metal1" and METALS.index(metal) == start else pad

        for index in range(start, end):
            metal = METALS[index]
            self.via(metal, x, y, bottom_pad=size(metal), top_pad=size(METALS[index + 1]))

    def label(self, metal, text, x, y):
        """Port label on the metal under (x, y): text for KLayout, pin shape and text for Magic."""
        number, _ = LAYERS[metal]
        self.labels[(metal, text)] = (x, y)
        self.rect(metal, x - 0.05, y - 0.05, x + 0.05, y + 0.05, purpose=PIN)
        for purpose in (TEXT, PIN):
            self.cell.shapes(layout.layer(number, purpose)).insert(pya.Text(text, pya.Trans(nm(x), nm(y))))

    def finish(self):
        # The kit's taps carry "well" and "sub!" marker texts that make the KLayout deck
        # extract them as tap devices, which our schematics do not list. Drop the markers,
        # so a tap is a plain well or substrate contact there, as it is for Magic.
        self.cell.shapes(layout.layer(63, 0)).clear()

    def straps(self, y1, y2):
        self.vwire("Metal4", VSS_X, y1, y2, STRAP)
        self.vwire("Metal4", VDD_X, y1, y2, STRAP)


class Frame:
    """Local coordinates of a row: u across the column (mirrored for the BLB half), d up from the
    row's first rail (flipped for rows drawn upside down)."""

    def __init__(self, block, y0, height, flip=False, mirror=False):
        self.block, self.y0, self.height, self.flip, self.mirror = block, y0, height, flip, mirror

    def half(self, mirror):
        return Frame(self.block, self.y0, self.height, self.flip, mirror)

    def x(self, u):
        return PITCH - u if self.mirror else u

    def y(self, d):
        return self.y0 + self.height - d if self.flip else self.y0 + d

    def to_local(self, box):
        x1, y1, x2, y2 = box
        u1, u2 = sorted((self.x(x1), self.x(x2)))
        d1, d2 = sorted(((y1 - self.y0) if not self.flip else (self.y0 + self.height - y1),
                         (y2 - self.y0) if not self.flip else (self.y0 + self.height - y2)))
        return (u1, d1, u2, d2)

    def rect(self, name, u1, d1, u2, d2):
        self.block.rect(name, self.x(u1), self.y(d1), self.x(u2), self.y(d2))

    def hwire(self, name, u1, u2, d, width=0.2):
        self.rect(name, u1, d - width / 2, u2, d + width / 2)

    def vwire(self, name, u, d1, d2, width=0.2):
        self.rect(name, u - width / 2, d1, u + width / 2, d2)

    def via(self, bottom, u, d, **pads):
        self.block.via(bottom, self.x(u), self.y(d), **pads)

    def stack(self, bottom, top, u, d, pad=None):
        self.block.stack(bottom, top, self.x(u), self.y(d), pad=pad if pad is not None else {})

    def label(self, metal, text, u, d):
        self.block.label(metal, text, self.x(u), self.y(d))

    def device(self, name, u, d, rotate=False, size=None):
        kind, w, l, ng = SIZES[size or name]
        width, height = activ_size(kind, w, l, ng, rotate)
        y1 = min(self.y(d), self.y(d + height))
        device = Device(self.block, kind, w, l, ng, min(self.x(u), self.x(u + width)), y1, rotate)
        self.block.devices[name] = device
        return LocalDevice(device, self, rotate)

    def tap(self, kind, u, d, w, l):
        x = min(self.x(u), self.x(u + w))
        y = min(self.y(d), self.y(d + l))
        return self.to_local(self.block.tap(kind, x, y, w, l))

    def polypad(self, gate, d, shift=0.0, metal=0.3):
        """Poly contact on a gate column at height d, moved sideways by `shift`."""
        u = (gate[0] + gate[2]) / 2 + shift
        self.rect("GatPoly", min(u - 0.15, gate[0]), d - 0.15, max(u + 0.15, gate[2]), d + 0.15)
        self.rect("GatPoly", gate[0], min(d, gate[1]), gate[2], max(d, gate[3]))
        self.rect("Cont", u - 0.08, d - 0.08, u + 0.08, d + 0.08)
        self.rect("Metal1", u - metal / 2, d - 0.15, u + metal / 2, d + 0.15)
        return u


class LocalDevice:
    def __init__(self, device, frame, rotate):
        key = (lambda b: (b[1], b[0])) if rotate else (lambda b: (b[0], b[1]))
        self.strips = sorted((frame.to_local(um_box(b)) for b in device.strips), key=key)
        self.gates = sorted((frame.to_local(um_box(b)) for b in device.gates), key=key)
        self.activ = frame.to_local(um_box(device.activ))

    def strip(self, index):
        return self.strips[index]

    def gate(self, index=0):
        return self.gates[index]

    @property
    def bottom(self):
        return self.activ[1]

    @property
    def top(self):
        return self.activ[3]

    def mid(self):
        return (self.activ[1] + self.activ[3]) / 2


ACTIV_SIZES = {}


def activ_size(kind, w, l, ng, rotate=False):
    key = (kind, w, l, ng)
    if key not in ACTIV_SIZES:
        pcell = layout.create_cell(kind, "SG13_dev", {"w": "%gu" % w, "l": "%gu" % l, "ng": str(ng)})
        box = pya.Region(pcell.begin_shapes_rec(layer("Activ"))).bbox()
        ACTIV_SIZES[key] = (box.width() / 1000.0, box.height() / 1000.0)
    width, height = ACTIV_SIZES[key]
    return (height, width) if rotate else (width, height)


class Row(Frame):
    """A row of logic: rails at d = 0 and d = height, NMOS near the first, PMOS near the second."""

    N_EDGE = 0.9
    P_EDGE = 1.1

    def __init__(self, block, y0, height, flip=False, rails=("VSS", "VDD"), nwell=None):
        super().__init__(block, y0, height, flip)
        for d, net in ((0, rails[0]), (height, rails[1])):
            self.rect("Metal1", 0, d - RAIL if d else 0, PITCH, d + RAIL if not d else d)
            self.block.stack("Metal1", "Metal4", VSS_X if net == "VSS" else VDD_X, self.y(d))
        if nwell is not None:
            self.rect("NWell", 0, nwell, PITCH, height)

    def nmos(self, name, u, frame=None, size=None, rotate=False):
        return (frame or self).device(name, u, self.N_EDGE, rotate=rotate, size=size)

    def pmos(self, name, u, frame=None, size=None):
        kind, w, l, ng = SIZES[size or name]
        height = activ_size(kind, w, l, ng)[1]
        return (frame or self).device(name, u, self.height - self.P_EDGE - height, size=size)


def rail_strip(frame, strip, d):
    """Runs a device's source strip to a rail at height d."""
    frame.rect("Metal1", strip[0], min(strip[1], d), strip[2], max(strip[3], d))


def join_gates(frame, lower, upper):
    """Poly from an NMOS gate to the PMOS gate above it (local d grows towards the PMOS)."""
    frame.rect("GatPoly", upper[0], lower[3] - 0.01, upper[2], upper[1] + 0.01)


def strip_via(frame, strip, d, top="Metal2", pad=(0.2, 0.72)):
    u = (strip[0] + strip[2]) / 2
    frame.stack("Metal1", top, u, d, pad=pad)
    return u


def mirror_x(x):
    return PITCH - x


# bitcell
CELL_HEIGHT = 3.1
WORDLINE_Y = 0.78


def draw_bitcell():
    block = Block("bitcell")
    height = CELL_HEIGHT

    # rails and taps
    block.rect("Metal1", 0, 0, PITCH, RAIL)
    block.rect("Metal1", 0, height - RAIL, PITCH, height)
    block.tap("ptap1", CENTER - 0.3, 0, 0.6, 0.36)
    for x in (0.2, PITCH - 1.2):
        block.tap("ntap1", x, height - 0.6, 1.0, 0.6)
    block.rect("NWell", 0, 1.8, PITCH, height)

    # devices, left half and its mirror
    access_y, down_y, up_y = 1.0, 0.6, 2.4
    for side, mirror in (("L", False), ("R", True)):
        place = (lambda x, w: mirror_x(x) - w) if mirror else (lambda x, w: x)
        access = block.device("XMA" + side, place(0.2, activ_size(*SIZES["XMAL"])[0]), access_y,
                              mirror=mirror, size="XMAL")
        down = block.device("XMD" + side, place(1.85, activ_size(*SIZES["XMDL"])[0]), down_y,
                            mirror=mirror, size="XMDL")
        up = block.device("XMU" + side, place(1.75, activ_size(*SIZES["XMUL"])[0]), up_y,
                          mirror=mirror, size="XMUL")
        outer, inner = (0, 1) if not mirror else (1, 0)

        # bitline contact
        x, y = center(access.strip(outer))
        block.rect("Metal1", x - 0.15, access_y, x + 0.15, access_y + 0.3)
        block.via("Metal1", x, y, bottom_pad=False, top_pad=False)

        # wordline contact under the access gate
        gate = access.gate()
        gx = (gate[0] + gate[2]) / 2
        block.rect("GatPoly", gate[0], 0.63, gate[2], gate[1] + 0.01)
        block.rect("Cont", gx - 0.08, WORDLINE_Y - 0.08, gx + 0.08, WORDLINE_Y + 0.08)
        block.rect("Metal1", gx - 0.15, WORDLINE_Y - 0.15, gx + 0.15, WORDLINE_Y + 0.15)
        block.via("Metal1", gx, WORDLINE_Y, bottom_pad=False, top_pad=(0.26, 0.6))
        block.via("Metal2", gx, WORDLINE_Y, bottom_pad=False, top_pad=False)

        # storage node bar joins the access, pull-down and pull-up drains
        node = down.strip(outer)
        upper = up.strip(outer)
        bar = (min(node[0], upper[0]), max(node[2], upper[2]))
        block.rect("Metal1", bar[0], node[1], bar[1], upper[3])
        link = access.strip(inner)
        block.rect("Metal1", min(link[0], bar[0]), link[1], max(link[2], bar[1]), link[3])

        # sources to the rails
        source = down.strip(inner)
        block.rect("Metal1", source[0], RAIL, source[2], source[3])
        source = up.strip(inner)
        block.rect("Metal1", source[0], source[1], source[2], height - RAIL)

        # gate line from the pull-down to the pull-up
        lower, upper_gate = down.gate(), up.gate()
        block.rect("GatPoly", upper_gate[0], lower[3] - 0.01, upper_gate[2], upper_gate[1] + 0.01)

    # cross-coupling: each gate gets a branch towards the middle with a contact, and an
    # M2 jumper from the opposite storage node; the two jumpers sit at different heights
    q_y, qb_y = 1.65, 2.07
    for side, y in (("L", qb_y), ("R", q_y)):
        gate = block.devices["XMU" + side].gate()
        mirror = side == "R"
        pad_x = mirror_x(2.55) if mirror else 2.55
        if mirror:
            block.rect("GatPoly", pad_x - 0.15, y - 0.15, gate[0] + 0.01, y + 0.15)
        else:
            block.rect("GatPoly", gate[2] - 0.01, y - 0.15, pad_x + 0.15, y + 0.15)
        block.rect("Cont", pad_x - 0.08, y - 0.08, pad_x + 0.08, y + 0.08)
        block.rect("Metal1", pad_x - 0.15, y - 0.15, pad_x + 0.15, y + 0.15)
        block.via("Metal1", pad_x, y, bottom_pad=False, top_pad=False)
    for node_x, pad_x, y in ((1.95, mirror_x(2.55), q_y), (mirror_x(1.95), 2.55, qb_y)):
        block.via("Metal1", node_x, y, bottom_pad=False, top_pad=False)
        block.hwire("Metal2", min(node_x, pad_x) - 0.145, max(node_x, pad_x) + 0.145, y, 0.2)

    # bitlines, wordline, straps with their vias on the shared rails
    block.vwire("Metal2", BL_X, 0, height, 0.2)
    block.vwire("Metal2", BLB_X, 0, height, 0.2)
    block.hwire("Metal3", 0, PITCH, WORDLINE_Y, 0.2)
    block.straps(0, height)
    block.stack("Metal1", "Metal4", VSS_X, 0)
    block.stack("Metal1", "Metal4", VDD_X, height)

    block.label("Metal2", "BL", BL_X, height / 2)
    block.label("Metal2", "BLB", BLB_X, height / 2)
    block.label("Metal3", "WL", CENTER, WORDLINE_Y)
    block.label("Metal1", "VSS", CENTER, RAIL / 2)
    block.label("Metal1", "VDD", CENTER, height - RAIL / 2)
    block.finish()
    return block


# logic gates in a row; u is the left edge of the first diffusion
GATE_PITCH = 0.51
TRACK_PAD = {"Metal3": (0.72, 0.2)}
ON_TRACK = {"Metal3": False, "Metal4": False}


def inverter(row, frame, names, u, input_d):
    """NMOS and PMOS on one gate column; input pad left of the gate, output strip joined through the gap."""
    n = row.nmos(names[0], u, frame)
    p = row.pmos(names[1], u, frame)
    join_gates(frame, n.gate(), p.gate())
    rail_strip(frame, n.strip(0), RAIL)
    rail_strip(frame, p.strip(0), row.height - RAIL)
    out = n.strip(1)
    frame.rect("Metal1", out[0], out[1], out[2], p.strip(1)[3])
    pad = frame.polypad(n.gate(), input_d, shift=-0.205)
    frame.stack("Metal1", "Metal3", pad, input_d, pad=TRACK_PAD)
    return {"n": n, "p": p, "out": (out[0] + out[2]) / 2, "pad": pad}


def wide_inverter(row, names, u, input_d):
    """Two-finger NMOS and PMOS with the output on the shared middle strip; the input pad sits left
    of the first gate, and a poly bar at the same height joins the two fingers under the output."""
    n = row.nmos(names[0], u)
    p = row.pmos(names[1], u)
    for index in (0, 1):
        join_gates(row, n.gate(index), p.gate(index))
    for index in (0, 2):
        rail_strip(row, n.strip(index), RAIL)
        rail_strip(row, p.strip(index), row.height - RAIL)
    out = n.strip(1)
    row.rect("Metal1", out[0], out[1], out[2], p.strip(1)[3])
    pad = row.polypad(n.gate(0), input_d, shift=-0.205)
    row.rect("GatPoly", n.gate(0)[0], input_d - 0.15, n.gate(1)[2], input_d + 0.15)
    row.stack("Metal1", "Metal2", pad, input_d, pad={"Metal2": (0.2, 0.72)})
    return {"n": n, "p": p, "out": (out[0] + out[2]) / 2, "pad": pad}


def nand2(row, frame, names, u, input_d):
    """Series NMOS sharing a diffusion (names[0] at the rail), parallel PMOS sharing the output.
    Gate 0 (inner input) and gate 1 (output side) take pads at input_d[0] and input_d[1];
    the output is carried in Metal2 around the gate 1 pad to a column at u + 1.33."""
    nb = row.nmos(names[0], u, frame)
    na = row.nmos(names[1], u + GATE_PITCH, frame)
    pb = row.pmos(names[2], u, frame)
    pa = row.pmos(names[3], u + GATE_PITCH, frame)
    for lower, upper in ((nb.gate(), pb.gate()), (na.gate(), pa.gate())):
        join_gates(frame, lower, upper)
    rail_strip(frame, nb.strip(0), RAIL)
    rail_strip(frame, pb.strip(0), row.height - RAIL)
    rail_strip(frame, pa.strip(1), row.height - RAIL)
    pads = [frame.polypad(g, d) for g, d in ((nb.gate(), input_d[0]), (na.gate(), input_d[1]))]
    for pad, d in zip(pads, input_d):
        frame.stack("Metal1", "Metal3", pad, d, pad=TRACK_PAD)

    # output around the gate 1 pad
    column = u + 1.33
    n_out = strip_via(frame, na.strip(1), nb.mid(), pad=(0.29, 0.2))
    p_out = strip_via(frame, pb.strip(1), pb.mid(), pad=(0.29, 0.2))
    frame.hwire("Metal2", n_out - 0.145, column + 0.1, nb.mid())
    frame.hwire("Metal2", p_out - 0.145, column + 0.1, pb.mid())
    frame.vwire("Metal2", column, nb.mid() - 0.1, pb.mid() + 0.1)
    return {"pads": pads, "column": column, "n_mid": nb.mid(), "p_mid": pb.mid()}


def nor2(row, frame, names, u, input_d):
    """Series PMOS and parallel NMOS as separate devices two gate pitches apart (the NMOS widths
    differ, so they can't share a diffusion). Gate 0 at u + 0.405, gate 1 one device further.
    names[4] is the series node's reset NMOS, stacked on gate 0's column over the first NMOS."""
    step = 1.02
    pb = row.pmos(names[0], u, frame)
    pa = row.pmos(names[1], u + step, frame)
    nb = row.nmos(names[2], u, frame)
    na = row.nmos(names[3], u + step, frame)
    reset = frame.device(names[4], u, nb.top + STACK_GAP)
    for lower, upper in ((nb.gate(), pb.gate()), (na.gate(), pa.gate())):
        join_gates(frame, lower, upper)
    rail_strip(frame, nb.strip(0), RAIL)
    rail_strip(frame, na.strip(1), RAIL)
    rail_strip(frame, pb.strip(0), row.height - RAIL)
    # gate 0's pad sits left of its column, clear of the series node's riser
    pads = [frame.polypad(nb.gate(), input_d[0], shift=-0.205), frame.polypad(na.gate(), input_d[1])]
    for pad, d in zip(pads, input_d):
        frame.stack("Metal1", "Metal3", pad, d, pad=TRACK_PAD)

    # reset source onto the first NMOS's rail strip, drain up to the series node
    frame.rect("Metal1", reset.strip(0)[0], nb.top, reset.strip(0)[2], reset.bottom)
    frame.rect("Metal1", reset.strip(1)[0], reset.top, reset.strip(1)[2], pb.bottom)

    # series node and the NMOS output joined across the gap between the devices
    frame.rect("Metal1", pb.strip(1)[0], pb.mid() - 0.13, pa.strip(0)[2], pb.mid() + 0.13)
    narrow = min(SIZES[names[2]][1], SIZES[names[3]][1])
    n_mid = nb.bottom + narrow / 2
    frame.rect("Metal1", nb.strip(1)[0], nb.bottom, na.strip(0)[2], nb.bottom + narrow)
    column = u + step + 0.82
    frame.via("Metal1", u + 0.915, n_mid, bottom_pad=(0.31, 0.29), top_pad=False)
    p_out = strip_via(frame, pa.strip(1), pa.mid(), pad=(0.29, 0.2))
    frame.hwire("Metal2", u + 0.915 - 0.145, column + 0.1, n_mid)
    frame.hwire("Metal2", p_out - 0.145, column + 0.1, pa.mid())
    frame.vwire("Metal2", column, n_mid - 0.1, pa.mid() + 0.1)
    return {"pads": pads, "column": column, "n_mid": n_mid, "p_mid": pa.mid()}


def bridge_implant(block, frame, devices):
    """One p+ implant over neighbouring PMOS whose own implants sit closer than the spacing rule."""
    region = pya.Region()
    for device in devices:
        u1, d1, u2, d2 = device.activ
        probe = pya.Box(nm(min(frame.x(u1), frame.x(u2))), nm(min(frame.y(d1), frame.y(d2))),
                        nm(max(frame.x(u1), frame.x(u2))), nm(max(frame.y(d1), frame.y(d2))))
        region += pya.Region(block.cell.begin_shapes_rec_touching(layer("pSD"), probe))
    block.cell.shapes(layer("pSD")).insert(region.bbox())


def saeb_drop(block, y, pads):
    """SAEB from its Metal5 lane on the centre line down to Metal1 or Metal3 at SAEB_TAP."""
    bottom = "Metal1" if "Metal1" in pads or "Metal2" in pads else "Metal3"
    block.stack(bottom, "Metal5", SAEB_TAP, y, pad=dict(pads, Metal4=TAP_M4, Metal5=False))
    # the same pad and stub mirrored by SL, so that the drop loads SL and SLB alike
    mirror = PITCH - SAEB_TAP
    block.rect("Metal4", mirror - TAP_M4[0] / 2, y - TAP_M4[1] / 2, mirror + TAP_M4[0] / 2, y + TAP_M4[1] / 2)
    block.via("Metal4", mirror, y, bottom_pad=False, top_pad=False)
    block.hwire("Metal5", SAEB_TAP - 0.145, mirror + 0.145, y, 0.2)


def lane(block, x, y1, y2):
    # vertical Metal4 between two via stacks, with the via endcaps
    block.vwire("Metal4", x, min(y1, y2) - 0.145, max(y1, y2) + 0.145, 0.2)


# write driver: five rows, top row against the array's VSS edge
WD_ROWS = [("logic1", 4.9, True), ("logic2", 5.25, False), ("logic3", 5.7, True),
           ("drive", 5.2, False), ("test", 4.9, True)]


def draw_write_driver():
    block = Block("write_driver")
    height = sum(h for _, h, _ in WD_ROWS)
    rows, top = {}, height
    for name, h, flip in WD_ROWS:
        top -= h
        rows[name] = (top, h, flip)

    # NAND gates NL and NR, with WRS and the data inputs
    y0, h, flip = rows["logic1"]
    row = Row(block, y0, h, flip, nwell=2.89)
    left, right = row.half(False), row.half(True)
    nl = nand2(row, left, ("XMNLB", "XMNLA", "XMPLB", "XMPLA"), 0.36, (1.9, 2.5))
    nr = nand2(row, right, ("XMNRB", "XMNRA", "XMPRB", "XMPRA"), 0.36, (1.9, 2.5))
    row.hwire("Metal3", 0, PITCH, 2.5)
    row.label("Metal3", "WRS", CENTER, 2.5)
    db_lane, d_lane = 0.91, PITCH - 0.91
    left.hwire("Metal3", nl["pads"][0] - 0.36, db_lane + 0.145, 1.9)
    right.hwire("Metal3", nr["pads"][0] - 0.36, db_lane + 0.145, 1.9)
    for frame in (left, right):
        frame.stack("Metal3", "Metal4", db_lane, 1.9, pad=ON_TRACK)
    for frame, gate in ((left, nl), (right, nr)):
        frame.stack("Metal2", "Metal4", gate["column"], gate["p_mid"])
    nl_top, nr_top = row.y(nl["p_mid"]), row.y(nr["p_mid"])
    db_top = d_top = row.y(1.9)
    row.tap("ptap1", CENTER - 0.3, 0, 0.6, 0.36)
    row.tap("ntap1", CENTER - 0.5, h - 0.6, 1.0, 0.6)

    # inverters for TME, D and RST, and the local TME buffer
    # The well starts lower than in the other rows, because XMIP, XMRP and XMLP are taller.
    # The TME and RST pads both sit between a 0.7 um NMOS and a 1.4 um PMOS, which leaves
    # room for two tracks only 0.45 um apart, so D goes above them.
    y0, h, flip = rows["logic2"]
    row = Row(block, y0, h, flip, nwell=2.3)
    rst_d, tme_d, data_d = 1.95, 2.4, 2.9
    tme = inverter(row, row, ("XMIN", "XMIP"), 0.6, tme_d)
    data = inverter(row, row, ("XMDN", "XMDP"), 1.65, data_d)
    reset = inverter(row, row, ("XMRN", "XMRP"), 2.7, rst_d)
    row.hwire("Metal3", 0, PITCH, rst_d)
    row.hwire("Metal3", 0, PITCH, tme_d)
    row.label("Metal3", "RST", CENTER, rst_d)
    row.label("Metal3", "TME", CENTER, tme_d)
    row.hwire("Metal3", data["pad"] - 0.36, d_lane + 0.145, data_d)
    row.stack("Metal3", "Metal4", d_lane, data_d, pad=ON_TRACK)
    row.label("Metal3", "D", d_lane, data_d)
    lane(block, d_lane, d_top, row.y(data_d))
    tmel_lane = PITCH - 1.28

    # DB goes up in its own lane from the PMOS drain
    up = data["p"].mid()
    row.stack("Metal1", "Metal3", data["out"], up, pad={"Metal2": (0.29, 0.5), "Metal3": (0.29, 0.2)})
    row.hwire("Metal3", db_lane - 0.145, data["out"] + 0.145, up)
    row.stack("Metal3", "Metal4", db_lane, up, pad=ON_TRACK)
    lane(block, db_lane, db_top, row.y(up))

    # TMEB and RSTB go down from the NMOS drains
    down = 1.15
    tmeb_lane = tme["out"]
    row.stack("Metal1", "Metal4", tmeb_lane, down, pad={"Metal2": (0.3, 0.5), "Metal3": (0.3, 0.5), "Metal4": (0.2, 0.29)})
    tmeb_top = row.y(down)
    row.stack("Metal1", "Metal3", reset["out"], down, pad={"Metal2": (0.3, 0.5), "Metal3": (0.29, 0.2)})
    row.hwire("Metal3", RSTB_LANE - 0.36, reset["out"] + 0.145, down)
    row.stack("Metal3", "Metal4", RSTB_LANE, down, pad=ON_TRACK)
    row.label("Metal3", "RSTB", RSTB_LANE, down)
    rstb_top = row.y(down)

    # TMEL from the middle strip down to the test NMOS, TMEB in Metal2 under the inverters
    local = wide_inverter(row, ("XMLN", "XMLP"), tmel_lane - 0.66, 2.0)
    row.stack("Metal1", "Metal4", local["out"], down, pad={"Metal2": (0.29, 0.5), "Metal3": (0.3, 0.5), "Metal4": (0.2, 0.29)})
    tmel_top = row.y(down)
    row.vwire("Metal2", tmeb_lane, 0.42, down)
    row.hwire("Metal2", tmeb_lane - 0.1, local["pad"] + 0.1, 0.52)
    row.vwire("Metal2", local["pad"], 0.42, 2.0)
    row.tap("ptap1", 1.9 - 0.3, 0, 0.6, 0.36)
    row.tap("ntap1", CENTER - 0.5, h - 0.6, 1.0, 0.6)

    # NAND gates PDL and PDR
    y0, h, flip = rows["logic3"]
    row = Row(block, y0, h, flip, nwell=2.79)
    left, right = row.half(False), row.half(True)
    pdl = nand2(row, left, ("XMGLB", "XMGLA", "XMGLD", "XMGLC"), 0.36, (2.25, 2.75))
    pdr = nand2(row, right, ("XMGRB", "XMGRA", "XMGRD", "XMGRC"), 0.36, (2.25, 2.75))
    for frame, source, gate, top_y in ((left, nl, pdl, nl_top), (right, nr, pdr, nr_top)):
        frame.hwire("Metal3", gate["pads"][0] - 0.36, source["column"] + 0.145, 2.25)
        frame.stack("Metal3", "Metal4", source["column"], 2.25, pad=ON_TRACK)
        lane(block, frame.x(source["column"]), top_y, row.y(2.25))
        frame.stack("Metal2", "Metal4", gate["column"], gate["p_mid"])
    row.hwire("Metal3", pdl["pads"][1] - 0.36, PITCH - pdl["pads"][1] + 0.36, 2.75)
    row.stack("Metal3", "Metal5", RSTB_LANE, 2.75, pad={"Metal3": False, "Metal4": False, "Metal5": (0.2, 0.29)})
    lane(block, RSTB_LANE, rstb_top, row.y(2.75))
    rstb_turn = row.y(2.75)
    pd_top = {"L": row.y(pdl["p_mid"]), "R": row.y(pdr["p_mid"])}
    pd_column = pdl["column"]
    row.tap("ptap1", CENTER - 0.3, 0, 0.6, 0.36)
    row.tap("ntap1", CENTER - 0.5, h - 0.6, 1.0, 0.6)

    # bitline pull-downs and the test PMOS
    y0, h, flip = rows["drive"]
    row = Row(block, y0, h, flip, nwell=2.79)
    tmeb_d = 2.75
    tpa_lane = 0.5
    for side, frame in (("L", row.half(False)), ("R", row.half(True))):
        pull = row.nmos("XMPD" + side, pd_column - 0.66, frame)
        test = row.pmos("XMTP" + ("A" if side == "L" else "B"), 0.6, frame)
        gate0, gate1 = pull.gate(0), pull.gate(1)
        frame.rect("GatPoly", gate0[0], gate0[3] - 0.01, gate1[2], 2.2)
        frame.rect("GatPoly", pd_column - 0.15, 1.9, pd_column + 0.15, 2.2)
        frame.rect("Cont", pd_column - 0.08, 1.97, pd_column + 0.08, 2.13)
        frame.rect("Metal1", pd_column - 0.15, 1.9, pd_column + 0.15, 2.2)
        frame.stack("Metal1", "Metal4", pd_column, 2.05, pad={"Metal2": (0.3, 0.5), "Metal3": (0.3, 0.5), "Metal4": (0.2, 0.29)})
        lane(block, frame.x(pd_column), pd_top[side], row.y(2.05))
        rail_strip(frame, pull.strip(0), RAIL)
        rail_strip(frame, pull.strip(2), RAIL)
        bitline = strip_via(frame, pull.strip(1), pull.mid(), pad=(0.29, 0.2))
        frame.hwire("Metal2", BL_X, bitline + 0.145, pull.mid())

        bitline = strip_via(frame, test.strip(0), test.mid(), pad=(0.29, 0.2))
        frame.hwire("Metal2", BL_X, bitline + 0.145, test.mid())
        pad = frame.polypad(test.gate(), tmeb_d)
        frame.stack("Metal1", "Metal3", pad, tmeb_d, pad=TRACK_PAD)
        pad_u = (test.strip(1)[0] + test.strip(1)[2]) / 2
        tp_d = test.top - 0.25
        frame.stack("Metal1", "Metal3", pad_u, tp_d, pad={"Metal2": (0.2, 0.72), "Metal3": (0.29, 0.2)})
        frame.hwire("Metal3", tpa_lane - 0.145, pad_u + 0.145, tp_d)
        frame.stack("Metal3", "Metal4", tpa_lane, tp_d, pad=ON_TRACK)
        if side == "L":
            test_pad = pad
    row.hwire("Metal3", test_pad - 0.36, PITCH - test_pad + 0.36, tmeb_d)
    row.stack("Metal3", "Metal4", tmeb_lane, tmeb_d, pad=ON_TRACK)
    lane(block, tmeb_lane, tmeb_top, row.y(tmeb_d))
    tp_top = row.y(tp_d)
    row.tap("ptap1", CENTER - 0.3, 0, 0.6, 0.36)
    row.tap("ntap1", CENTER - 0.5, h - 0.6, 1.0, 0.6)

    # test transmission NMOS, turned so that the 1 um gates run across the column
    y0, h, flip = rows["test"]
    row = Row(block, y0, h, flip, rails=("VSS", "VSS"))
    for side, frame, pad_net in (("A", row.half(False), "TPA"), ("B", row.half(True), "TPB")):
        device = row.nmos("XMTN" + side, 0.2, frame, rotate=True)
        first, middle, last = device.strip(0), device.strip(1), device.strip(2)
        mid = lambda box: (box[1] + box[3]) / 2
        frame.stack("Metal1", "Metal2", BL_X, mid(middle), pad=(0.29, 0.2))
        for strip in (first, last):
            frame.stack("Metal1", "Metal2", 1.2, mid(strip), pad=(0.2, 0.29))
        frame.vwire("Metal2", 1.2, mid(first) - 0.145, mid(last) + 0.145)
        edge = device.activ[2]
        for gate in device.gates:
            frame.rect("GatPoly", edge, gate[1], edge + 0.41, gate[3])
            frame.rect("Cont", edge + 0.18, mid(gate) - 0.08, edge + 0.34, mid(gate) + 0.08)
        gates = device.gates
        frame.rect("Metal1", edge + 0.18, mid(gates[0]) - 0.13, edge + 0.34, mid(gates[1]) + 0.13)
        frame.rect("Metal1", edge + 0.115, mid(gates[0]) - 0.155, edge + 0.405, mid(gates[0]) + 0.155)
        frame.stack("Metal1", "Metal3", edge + 0.26, mid(gates[0]), pad=TRACK_PAD)
        track = mid(middle) if side == "A" else mid(gates[1])
        frame.stack("Metal2", "Metal3", 1.2, track, pad={"Metal2": False, "Metal3": (0.72, 0.2)})
        row.hwire("Metal3", 0, PITCH, track)
        row.label("Metal3", pad_net, CENTER, track)
        frame.stack("Metal3", "Metal4", tpa_lane, track, pad=ON_TRACK)
        lane(block, frame.x(tpa_lane), tp_top, row.y(track))
        tmel_d = mid(gates[0])
        if side == "A":
            tmel_start = edge + 0.26 - 0.36
    # TMEL is local, so its track stops short of the neighbouring columns
    row.hwire("Metal3", tmel_start, tmel_lane + 0.145, tmel_d)
    row.stack("Metal3", "Metal4", tmel_lane, tmel_d, pad=ON_TRACK)
    lane(block, tmel_lane, tmel_top, row.y(tmel_d))
    row.tap("ptap1", CENTER - 0.3, 0, 0.6, 0.36)
    row.tap("ptap1", CENTER - 0.3, h - 0.36, 0.6, 0.36)

    # RSTB on down to the sense amplifier's isolation gate NAND
    # It runs in Metal5 over the straps. In Metal4 between them it put about 7 fF on RSTB instead
    # of about 3 fF, and at ss the reset pulse only just reaches the pull-downs.
    block.vwire("Metal5", RSTB_LANE, 0, rstb_turn + 0.145, 0.2)

    # bitlines, straps, supply labels
    block.vwire("Metal2", BL_X, 0, height, 0.2)
    block.vwire("Metal2", BLB_X, 0, height, 0.2)
    block.straps(0, height)
    block.label("Metal2", "BL", BL_X, height - 1.0)
    block.label("Metal2", "BLB", BLB_X, height - 1.0)
    block.label("Metal1", "VSS", CENTER, height - RAIL / 2)
    block.label("Metal1", "VDD", CENTER, rows["logic2"][0] + rows["logic2"][1] - RAIL / 2)
    block.finish()
    return block


# sense amplifier, drawn top down from the write driver's VSS edge (y = 0) and moved up at the end
SL_X = PITCH - 1.05
SLB_X = 1.05
# The internal enables run the block's height on the centre line, where the supply straps
# shield them from SL and SLB alike: SAEI in Metal4 between the straps from its driver up to the
# tail, ISO in Metal4 from its NAND at the block's top down to the isolation gates, and SAEB
# above them in Metal5. A lane beside one latch node kicks that node alone at firing (the first
# drawing had SAEB by SLB and SAEI by SL, about 2 fF each, which the extraction showed as a latch
# offset of about -145 mV).
SAEI_LANE = CENTER
SAEB_LANE = CENTER
ISO_LANE = CENTER
RSTB_LANE = CENTER  # the write driver's RSTB, down into the isolation gate NAND
SAEB_TAP = 1.6    # where SAEB drops from Metal5 to its gates, in a Metal4 column left free
TAP_M4 = (0.3, 0.5)  # Metal4 pad of a drop, large enough for the area rule
STACK_GAP = 0.21  # diffusion space between an output NMOS and the reset NMOS stacked on it


def row_plan(nmos, pmos, pitch, stacked=None):
    """Two input tracks over the tallest NMOS, or over a device stacked on the first NMOS, then the
    PMOS; returns tracks, PMOS bottom and row height."""
    first = Row.N_EDGE + max(SIZES[name][1] for name in nmos) + 0.4
    if stacked:
        first = max(first, Row.N_EDGE + SIZES[nmos[0]][1] + STACK_GAP + SIZES[stacked][1] + 0.35)
    tracks = (first, first + pitch)
    p_bottom = tracks[1] + 0.35
    return tracks, p_bottom, p_bottom + max(SIZES[name][1] for name in pmos) + Row.P_EDGE


def part_size(name):
    """Half of a matched device: half its width and half its fingers, at least one."""
    kind, w, l, ng = SIZES[name]
    return kind, w / 2, l, max(1, ng // 2)


def unit(block, name, x, y, tag):
    """One of the two equal parts a matched device is split into; the parts sum to the schematic's width."""
    device = Device(block, *part_size(name), x, y)
    block.devices[name + tag] = device
    return device


def dummy(block, name, x, y, contact_y, plate):
    """A dummy part with gate, source and drain all on one supply plate (LVS drops it)."""
    device = Device(block, *part_size(name), x, y)
    gate = um_box(device.gates[0])
    gx = (gate[0] + gate[2]) / 2
    block.rect("GatPoly", gate[0], min(gate[1], contact_y - 0.15), gate[2], max(gate[3], contact_y + 0.15))
    block.rect("GatPoly", min(gate[0], gx - 0.15), contact_y - 0.15, max(gate[2], gx + 0.15), contact_y + 0.15)
    block.rect("Cont", gx - 0.08, contact_y - 0.08, gx + 0.08, contact_y + 0.08)
    activ = um_box(device.activ)
    block.rect("Metal1", activ[0], plate[0], activ[2], plate[1])
    return device


def stub(block, metal, x1, x2, y):
    block.hwire(metal, min(x1, x2) - 0.145, max(x1, x2) + 0.145, y, 0.2)


def latch_quad(block, names, top, supply_y):
    """Cross-coupled pair as two rows of merged parts, A B above B A, with a dummy at each row end.
    names: (A, B) with A's drain on SL and gate on SLB. Returns the y below the quad."""
    width, height = activ_size(*part_size(names[0]))
    pitch = width - 0.30
    x0 = CENTER - (width + pitch) / 2
    # Short parts (under 0.4 um) get a wider gap between the rows, for the top row's SLB drop below.
    rows = (top - height, top - 2 * height - max(0.6, 1.0 - height))
    order = ((names[0], names[1]), (names[1], names[0]))
    above, below1, below2 = top + 0.35, rows[1] - 0.3, rows[1] - 0.8
    source = []
    for index, (row_y, pair) in enumerate(zip(rows, order)):
        left = unit(block, pair[0], x0, row_y, "%d" % (2 * index))
        right = unit(block, pair[1], x0 + pitch, row_y, "%d" % (2 * index + 1))
        s0, s1, s2 = [um_box(b) for b in sorted(left.strips, key=lambda b: b.left)] + \
            [um_box(sorted(right.strips, key=lambda b: b.left)[1])]
        source.append(s1)
        gates = [um_box(left.gates[0]), um_box(right.gates[0])]
        mid = row_y + height / 2
        if index == 0:
            # top row: SL drain on the left crosses to the SL column in Metal3, SLB in Metal2
            block.stack("Metal1", "Metal3", center(s0)[0], top - 0.15, pad={"Metal2": (0.72, 0.2), "Metal3": (0.29, 0.2)})
            stub(block, "Metal3", center(s0)[0], SL_X, top - 0.15)
            block.via("Metal2", SL_X, top - 0.15, bottom_pad=False, top_pad=False)
            # SLB's drain stub keeps 0.21 um below the SL pad; on a short part it leaves the strip
            # through a Metal1 extension into the gap between the rows.
            drop = min(row_y + 0.15, top - 0.56)
            if drop - 0.155 < s2[1]:
                block.rect("Metal1", s2[0], drop - 0.155, s2[2], s2[1])
            block.stack("Metal1", "Metal2", center(s2)[0], drop, pad=(0.29, 0.2))
            stub(block, "Metal2", center(s2)[0], SLB_X, drop)
            # gates above: A's gate (SLB) to the left column, B's (SL) to the right
            for gate, net_x, shift in ((gates[0], SLB_X, -0.05), (gates[1], SL_X, 0.05)):
                gx = (gate[0] + gate[2]) / 2 + shift
                block.rect("GatPoly", gate[0], gate[3] - 0.01, gate[2], above + 0.15)
                block.rect("Cont", gx - 0.08, above - 0.08, gx + 0.08, above + 0.08)
                block.rect("Metal1", gx - 0.15, above - 0.15, gx + 0.15, above + 0.15)
                block.via("Metal1", gx, above, bottom_pad=False, top_pad=False)
                stub(block, "Metal2", gx, net_x, above)
        else:
            # bottom row: drains go straight out; gates below at two levels because they cross
            block.stack("Metal1", "Metal2", center(s0)[0], mid, pad=(0.29, 0.2))
            stub(block, "Metal2", center(s0)[0], SLB_X, mid)
            block.stack("Metal1", "Metal2", center(s2)[0], mid, pad=(0.29, 0.2))
            stub(block, "Metal2", center(s2)[0], SL_X, mid)
            for gate, level, net_x, shift in ((gates[0], below1, SL_X, -0.05), (gates[1], below2, SLB_X, 0.05)):
                gx = (gate[0] + gate[2]) / 2 + shift
                block.rect("GatPoly", gate[0], level - 0.15, gate[2], gate[1] + 0.01)
                block.rect("Cont", gx - 0.08, level - 0.08, gx + 0.08, level + 0.08)
                block.rect("Metal1", gx - 0.15, level - 0.15, gx + 0.15, level + 0.15)
                block.via("Metal1", gx, level, bottom_pad=False, top_pad=False)
                stub(block, "Metal2", gx, net_x, level)

    # common source joined down the middle
    block.rect("Metal1", source[0][0], source[1][1], source[0][2], source[0][3])

    # end dummies on a supply plate each side, reaching the tap row
    plate = (min(supply_y, below1 - 0.15), max(supply_y, above + 0.15))
    for row_y, contact_y in ((rows[0], above), (rows[1], below1)):
        dummy(block, names[0], x0 - 0.21 - width, row_y, contact_y, plate)
        dummy(block, names[0], x0 + pitch + width + 0.21, row_y, contact_y, plate)
    return {"bottom": below2 - 0.15, "source": source}


def draw_sense_amp():
    block = Block("sense_amp")

    # isolation gate NAND under the write driver's VSS rail, its output column on the ISO lane
    tracks, p_bottom, height_k = row_plan(("XMKRN", "XMKSN"), ("XMKRP", "XMKSP"), 0.5)
    nand_row = Row(block, -height_k, height_k, flip=True, nwell=p_bottom - 0.31)
    iso = nand2(nand_row, nand_row, ("XMKRN", "XMKSN", "XMKRP", "XMKSP"), ISO_LANE - 1.33, tracks)
    nand_row.hwire("Metal3", iso["pads"][0], RSTB_LANE + 0.145, tracks[0])
    nand_row.stack("Metal3", "Metal5", RSTB_LANE, tracks[0], pad={"Metal3": False, "Metal4": (0.2, 0.72), "Metal5": False})
    block.vwire("Metal5", RSTB_LANE, nand_row.y(tracks[0]) - 0.145, 0, 0.2)
    nand_row.label("Metal3", "RSTB", RSTB_LANE, tracks[0])
    nand_row.hwire("Metal3", SAEB_TAP - 0.145, iso["pads"][1], tracks[1])
    saeb_drop(block, nand_row.y(tracks[1]), {"Metal3": False})
    saeb_end = nand_row.y(tracks[1])
    nand_row.stack("Metal2", "Metal4", ISO_LANE, iso["p_mid"], pad={"Metal4": False})
    iso_end = nand_row.y(iso["p_mid"])
    nand_row.tap("ptap1", CENTER - 0.3, 0, 0.6, 0.36)
    nand_row.tap("ntap1", CENTER - 0.5, height_k - 0.6, 1.0, 0.6)

    # clamp pair: two columns of parts, A over B and B over A, dummies at both column ends
    # Its VSS rail keeps 0.75 um below the NAND's VDD rail, where the ntap's buried layer is far
    # enough from the clamp's tap and dummies.
    top = -height_k - 0.75
    block.rect("Metal1", 0, top - RAIL, PITCH, top)
    block.stack("Metal1", "Metal4", VSS_X, top)
    block.tap("ptap1", CENTER - 0.3, top - 0.36, 0.6, 0.36)
    block.rect("Metal1", 1.0, top - 0.5, PITCH - 1.0, top)
    l = SIZES["XMCL"][2]
    width, height = activ_size(*part_size("XMCL"))
    columns = (CENTER - 0.15 - width, CENTER + 0.15)
    if columns[0] + 0.15 < BL_X + 0.41:
        sys.exit("error: the clamp parts (L = %g um) are too long for the column pitch" % l)
    gap = 0.6
    dummy_rows = (top - 0.9 - height, top - 0.9 - 4 * height - 3 * gap)
    active_rows = (dummy_rows[0] - gap - height, dummy_rows[0] - 2 * gap - 2 * height)
    middle = active_rows[0] - gap / 2
    clamp_end = dummy_rows[1] - 0.4
    for x in columns:
        dummy(block, "XMCL", x, dummy_rows[0], dummy_rows[0] + height + 0.22, (dummy_rows[0], top))
        dummy(block, "XMCL", x, dummy_rows[1], dummy_rows[1] - 0.22, (clamp_end, dummy_rows[1] + height))
    block.rect("Metal1", 0, clamp_end, columns[0], clamp_end + 0.3)
    block.rect("Metal1", columns[1] + width, clamp_end, PITCH, clamp_end + 0.3)
    block.rect("Metal1", 0, clamp_end, 0.16, top)
    block.rect("Metal1", PITCH - 0.16, clamp_end, PITCH, top)
    parts = {}
    for row_index, (row_y, pair) in enumerate(zip(active_rows, (("XMCL", "XMCR"), ("XMCR", "XMCL")))):
        for column, (x, name) in enumerate(zip(columns, pair)):
            parts[(row_index, column)] = unit(block, name, x, row_y, "%d" % (2 * row_index + column))
    for column in range(2):
        gate = um_box(parts[(0, column)].gates[0])
        block.rect("GatPoly", gate[0], active_rows[1] + height - 0.01, gate[2], active_rows[0] + 0.01)
        gx = (gate[0] + gate[2]) / 2
        block.rect("Cont", gx - 0.08, middle - 0.08, gx + 0.08, middle + 0.08)
        block.rect("Metal1", gx - 0.15, middle - 0.15, gx + 0.15, middle + 0.15)
        block.stack("Metal1", "Metal3", gx, middle, pad=TRACK_PAD)
    block.hwire("Metal3", 0, PITCH, middle, 0.2)
    block.label("Metal3", "VCLAMP", CENTER, middle)

    strip = lambda part, index: center(um_box(sorted(part.strips, key=lambda b: b.left)[index]))[0]
    outer = (strip(parts[(0, 0)], 0), strip(parts[(0, 1)], 1))
    inner = (strip(parts[(0, 0)], 1), strip(parts[(0, 1)], 0))
    top_y, bottom_y = active_rows[0] + height / 2, active_rows[1] + height / 2

    # bitlines: top row from above, bottom row from below through Metal3
    crossings = (active_rows[1] - 0.85, active_rows[1] - 1.35)
    block.vwire("Metal2", BL_X, crossings[0] - 0.145, 0, 0.2)
    block.vwire("Metal2", BLB_X, crossings[1] - 0.145, 0, 0.2)
    for bitline_x, source_x in ((BL_X, outer[0]), (BLB_X, outer[1])):
        block.stack("Metal1", "Metal2", source_x, top_y, pad=(0.29, 0.2))
        stub(block, "Metal2", bitline_x, source_x, top_y)
    for bitline_x, source_x, y in ((BL_X, outer[1], crossings[0]), (BLB_X, outer[0], crossings[1])):
        block.via("Metal2", bitline_x, y, bottom_pad=False, top_pad=False)
        stub(block, "Metal3", bitline_x, source_x, y)
        block.via("Metal2", source_x, y, bottom_pad=False, top_pad=False)
        block.vwire("Metal2", source_x, y - 0.145, bottom_y + 0.145, 0.2)
        block.via("Metal1", source_x, bottom_y, bottom_pad=(0.29, 0.31), top_pad=False)

    # clamp drains cross in the gap: XL in Metal1, XR in Metal2
    block.rect("Metal1", inner[0] - 0.08, middle - 0.08, inner[0] + 0.08, active_rows[0])
    block.rect("Metal1", inner[0] - 0.08, middle - 0.08, inner[1] + 0.08, middle + 0.08)
    block.rect("Metal1", inner[1] - 0.08, active_rows[1] + height, inner[1] + 0.08, middle + 0.08)
    block.via("Metal1", inner[1], active_rows[0] + 0.2, bottom_pad=(0.29, 0.31), top_pad=False)
    block.vwire("Metal2", inner[1], middle - 0.1, active_rows[0] + 0.345, 0.2)
    block.hwire("Metal2", inner[0] - 0.1, inner[1] + 0.1, middle, 0.2)
    block.vwire("Metal2", inner[0], bottom_y, middle + 0.1, 0.2)
    xr, xl = inner
    for x in inner:
        block.via("Metal1", x, bottom_y, bottom_pad=(0.29, 0.31), top_pad=False)
    # XL gets Metal2 over its strips where XR has its crossing, so the two load VCLAMP alike
    block.via("Metal1", inner[0], active_rows[0] + 0.2, bottom_pad=(0.29, 0.31), top_pad=False)
    block.vwire("Metal2", inner[0], middle + 0.31, middle + 0.81, 0.3)
    block.vwire("Metal2", inner[1], bottom_y, middle - 0.31, 0.2)

    # isolation pair: two rows of parts, XMIR XMIL above XMIL XMIR, a dummy at each row end
    nwell_top, iso_y = clamp_end - 0.3, clamp_end - 0.45
    width, height = activ_size(*part_size("XMIL"))
    left = 1.4
    right = PITCH - left - width
    top_row = iso_y - 0.6 - height
    gaps = (top_row - 0.335, top_row - 0.825)
    rows = (top_row, gaps[1] - 0.55 - height)
    order = (("XMIR", "XMIL"), ("XMIL", "XMIR"))
    parts = {}
    for row_index, (row_y, pair) in enumerate(zip(rows, order)):
        for column, (x, name) in enumerate(zip((left, right), pair)):
            parts[(row_index, column)] = unit(block, name, x, row_y, "%d" % (2 * row_index + column))
    strip = lambda part, index: center(um_box(sorted(part.strips, key=lambda b: b.left)[index]))[0]
    outer = (strip(parts[(0, 0)], 0), strip(parts[(0, 1)], 1))
    inner = (strip(parts[(0, 0)], 1), strip(parts[(0, 1)], 0))

    # gates run through both rows to one contact each above the top row, then ISO in Metal3
    for column in range(2):
        gate = um_box(parts[(1, column)].gates[0])
        gx = (gate[0] + gate[2]) / 2
        block.rect("GatPoly", gate[0], gate[1], gate[2], iso_y + 0.15)
        block.rect("GatPoly", gx - 0.15, iso_y - 0.15, gx + 0.15, iso_y + 0.15)
        block.rect("Cont", gx - 0.08, iso_y - 0.08, gx + 0.08, iso_y + 0.08)
        block.rect("Metal1", gx - 0.15, iso_y - 0.15, gx + 0.15, iso_y + 0.15)
        block.stack("Metal1", "Metal3", gx, iso_y, pad={"Metal2": (0.3, 0.5), "Metal3": (0.72, 0.2)})
        if column == 0:
            iso_left = gx
    block.hwire("Metal3", iso_left - 0.36, PITCH - iso_left + 0.36, iso_y, 0.2)
    block.stack("Metal3", "Metal4", ISO_LANE, iso_y, pad=ON_TRACK)
    lane(block, ISO_LANE, iso_y, iso_end)

    # top row: short Metal2 stubs out to SLB and XR on the left, SL and XL on the right
    node_top = rows[0] + height / 2
    for x, column_x in ((outer[0], SLB_X), (inner[0], xr), (inner[1], xl), (outer[1], SL_X)):
        block.via("Metal1", x, node_top, bottom_pad=(0.29, 0.31), top_pad=False)
        stub(block, "Metal2", x, column_x, node_top)

    # bottom row: XL crosses the gap in Metal2, XR below it in Metal1, the reverse of the clamp's crossing
    bottom_top = rows[1] + height
    turn = gaps[0] + 0.49
    block.vwire("Metal2", xl, gaps[0] - 0.1, bottom_y + 0.145, 0.2)
    block.hwire("Metal2", inner[0] - 0.145, xl + 0.1, gaps[0], 0.2)
    block.via("Metal1", inner[0], gaps[0], bottom_pad=(0.29, 0.31), top_pad=False)
    block.rect("Metal1", inner[0] - 0.08, bottom_top - 0.01, inner[0] + 0.08, gaps[0])
    block.vwire("Metal2", xr, turn - 0.145, bottom_y + 0.145, 0.2)
    block.via("Metal1", xr, turn, bottom_pad=(0.29, 0.31), top_pad=False)
    block.rect("Metal1", xr - 0.08, gaps[1] - 0.1, xr + 0.08, turn)
    block.rect("Metal1", xr - 0.08, gaps[1] - 0.1, inner[1] + 0.08, gaps[1] + 0.1)
    block.rect("Metal1", inner[1] - 0.08, bottom_top - 0.01, inner[1] + 0.08, gaps[1])

    # SL and SLB cross in Metal2 through the bottom row, SLB above
    middle = rows[1] + height / 2
    for part_x, column_x, y in ((outer[0], SL_X, middle - 0.4), (outer[1], SLB_X, middle + 0.4)):
        block.via("Metal1", part_x, y, bottom_pad=(0.29, 0.31), top_pad=False)
        stub(block, "Metal2", part_x, column_x, y)

    # header below; the dummies' VDD plates run down to those of the PMOS latch pair
    head_width, head_height = activ_size(*SIZES["XMH"])
    y_b = rows[1] - 0.9
    head = block.device("XMH", CENTER - head_width / 2, y_b - head_height)
    y_q = y_b - head_height - 1.0
    plate = (y_q + 0.5, iso_y + 0.15)
    for row_y in rows:
        dummy(block, "XMIL", left - 0.21 - width, row_y, iso_y, plate)
        dummy(block, "XMIL", right + width + 0.21, row_y, iso_y, plate)
    # one p+ implant over the isolation parts and the header, whose own implants sit too close
    block.rect("pSD", 0.2, y_b - head_height - 0.18, PITCH - 0.2, rows[0] + height + 0.18)

    head_strips = sorted((um_box(b) for b in head.strips), key=lambda b: b[0])
    gates = sorted((um_box(b) for b in head.gates), key=lambda b: b[0])
    block.rect("GatPoly", gates[0][0], y_b + 0.15, gates[1][2], y_b + 0.45)
    block.rect("Cont", CENTER - 0.08, y_b + 0.22, CENTER + 0.08, y_b + 0.38)
    # SAEB bar and drop repeated by SL, so that the isolation parts above see them alike
    block.rect("Metal1", SAEB_TAP - 0.15, y_b + 0.2, PITCH - SAEB_TAP + 0.15, y_b + 0.4)
    saeb_drop(block, y_b + 0.3, {"Metal1": (0.39, 0.21), "Metal2": (0.3, 0.5), "Metal3": (0.3, 0.5)})
    block.stack("Metal1", "Metal3", PITCH - SAEB_TAP, y_b + 0.3, pad={"Metal1": (0.39, 0.21), "Metal2": (0.3, 0.5), "Metal3": (0.3, 0.5)})
    block.via("Metal3", PITCH - SAEB_TAP, y_b + 0.3, bottom_pad=False, top_pad=False)
    supply_y = y_b - 0.75 * head_height
    for strip_box in (head_strips[0], head_strips[2]):
        block.via("Metal1", center(strip_box)[0], supply_y, bottom_pad=(0.29, 0.31), top_pad=False)
    block.hwire("Metal2", center(head_strips[0])[0] - 0.145, center(head_strips[2])[0] + 0.145, supply_y, 0.2)
    block.stack("Metal2", "Metal4", center(head_strips[2])[0], supply_y, pad={"Metal2": False, "Metal3": (0.3, 0.5), "Metal4": (0.3, 0.5)})

    # PMOS latch pair, its n-well tap below
    ntap_y = y_q - 2 * activ_size("pmos", SIZES["XMPL"][1] / 2, SIZES["XMPL"][2], 1)[1] - 0.6 - 1.4 - 0.6
    quad = latch_quad(block, ("XMPL", "XMPR"), y_q, ntap_y + 0.43)
    block.rect("Metal1", head_strips[1][0], quad["source"][0][3], head_strips[1][2], head_strips[1][1])
    tap = block.tap("ntap1", 0.7, ntap_y, PITCH - 1.4, 0.6)
    block.rect("Metal1", tap[0], tap[1], VDD_X + 0.15, tap[3])
    block.stack("Metal1", "Metal4", VDD_X, (tap[1] + tap[3]) / 2, pad={"Metal2": (0.5, 0.3), "Metal3": (0.5, 0.3)})
    nwell_bottom = ntap_y - 0.24
    block.rect("NWell", 0, nwell_bottom, PITCH, nwell_top)

    # NMOS latch pair under a substrate tap row, tail below
    ptap_y = nwell_bottom - 0.6 - 0.36
    y_n = ptap_y - 0.6 - 0.45
    quad_n = latch_quad(block, ("XMNL", "XMNR"), y_n, ptap_y + 0.2)
    tap = block.tap("ptap1", 0.7, ptap_y, PITCH - 1.4, 0.36)
    block.rect("Metal1", VSS_X - 0.15, tap[1], tap[2], tap[3])
    block.stack("Metal1", "Metal4", VSS_X, (tap[1] + tap[3]) / 2, pad={"Metal2": (0.5, 0.3), "Metal3": (0.5, 0.3)})

    tail_top = quad_n["bottom"] - 0.5
    tail_width, tail_height = activ_size(*SIZES["XMT"])
    tail = block.device("XMT", CENTER - tail_width / 2, tail_top - tail_height)
    tail_strips = sorted((um_box(b) for b in tail.strips), key=lambda b: b[0])
    block.rect("Metal1", tail_strips[1][0], tail_strips[1][3], tail_strips[1][2], quad_n["source"][1][1])
    tail_mid = tail_top - tail_height / 2
    for strip_box in (tail_strips[0], tail_strips[2]):
        block.via("Metal1", center(strip_box)[0], tail_mid, bottom_pad=(0.29, 0.31), top_pad=False)
    block.hwire("Metal2", center(tail_strips[0])[0] - 0.145, center(tail_strips[2])[0] + 0.145, tail_mid, 0.2)
    block.stack("Metal2", "Metal4", center(tail_strips[0])[0], tail_mid, pad={"Metal2": False, "Metal3": (0.3, 0.5), "Metal4": (0.3, 0.5)})
    gates = sorted((um_box(b) for b in tail.gates), key=lambda b: b[0])
    tail_bottom = tail_top - tail_height
    saei_y = tail_bottom - 0.3
    block.rect("GatPoly", gates[0][0], saei_y - 0.15, gates[1][2], tail_bottom - 0.15)
    block.rect("Cont", CENTER - 0.08, saei_y - 0.08, CENTER + 0.08, saei_y + 0.08)
    # the via sits a little below the contact, clear of the tail's strips above
    block.rect("Metal1", CENTER - 0.25, saei_y - 0.16, CENTER + 0.25, saei_y + 0.1)
    saei_y -= 0.05
    block.stack("Metal1", "Metal4", SAEI_LANE, saei_y, pad={"Metal1": False, "Metal2": (0.3, 0.5), "Metal3": (0.3, 0.5), "Metal4": (0.2, 0.29)})

    # latch nodes continue down in Metal4 to the output gates and the precharge
    switch = quad_n["bottom"] + 0.15
    for x in (SLB_X, SL_X):
        block.vwire("Metal2", x, switch - 0.145, node_top + 0.1, 0.2)
        block.stack("Metal2", "Metal4", x, switch, pad={"Metal2": False, "Metal3": (0.2, 0.72), "Metal4": (0.2, 0.72)})
    logic_top = saei_y - 0.6

    # output NOR gates, then the SAE buffers
    tracks, p_bottom, height_l1 = row_plan(("XMONRE", "XMONR"), ("XMOPR", "XMOPRE"), 0.6, stacked="XMOXR")
    row = Row(block, logic_top - height_l1, height_l1, flip=True, nwell=p_bottom - 0.31)
    left, right = row.half(False), row.half(True)
    out = nor2(row, left, ("XMOPRE", "XMOPR", "XMONRE", "XMONR", "XMOXR"), 0.36, tracks)
    outb = nor2(row, right, ("XMOPLE", "XMOPL", "XMONLE", "XMONL", "XMOXL"), 0.36, tracks)
    row.hwire("Metal3", out["pads"][0] - 0.36, PITCH - out["pads"][0] + 0.36, tracks[0])
    saeb_drop(block, row.y(tracks[0]), {"Metal3": False})
    for frame, gate in ((left, out), (right, outb)):
        frame.hwire("Metal3", SLB_X - 0.145, gate["pads"][1], tracks[1])
        frame.stack("Metal3", "Metal4", SLB_X, tracks[1], pad=ON_TRACK)
    left.label("Metal2", "OUT", out["column"], (out["n_mid"] + out["p_mid"]) / 2)
    right.label("Metal2", "OUTB", outb["column"], (outb["n_mid"] + outb["p_mid"]) / 2)
    row.tap("ptap1", CENTER - 0.3, 0, 0.6, 0.36)

    tracks, p_bottom, height_l2 = row_plan(("XMBN", "XMSN"), ("XMBP", "XMSP"), 0.5)
    row2 = Row(block, row.y0 - height_l2, height_l2, flip=False, nwell=p_bottom - 0.31)
    buffer = inverter(row2, row2, ("XMBN", "XMBP"), SAEB_TAP - 0.66, tracks[0])
    driver = inverter(row2, row2, ("XMSN", "XMSP"), SAEI_LANE - 0.66, tracks[1])  # output strip on the lane
    row2.hwire("Metal3", 0, PITCH, tracks[0])
    row2.label("Metal3", "SAE", CENTER, tracks[0])
    up = buffer["p"].mid()
    saeb_drop(block, row2.y(up), {"Metal2": (0.29, 0.5), "Metal3": (0.29, 0.2)})
    row2.hwire("Metal3", SAEB_TAP - 0.145, driver["pad"] + 0.1, up)
    row2.vwire("Metal3", driver["pad"], tracks[1], up + 0.1)
    block.vwire("Metal5", SAEB_LANE, row2.y(up) - 0.1, saeb_end + 0.1, 0.2)
    up2 = driver["p"].mid()
    row2.stack("Metal1", "Metal4", SAEI_LANE, up2, pad={"Metal2": (0.29, 0.5), "Metal3": (0.2, 0.72), "Metal4": (0.2, 0.29)})
    lane(block, SAEI_LANE, row2.y(up2), saei_y)
    row2.tap("ptap1", CENTER - 0.3, 0, 0.6, 0.36)
    row2.tap("ntap1", CENTER + 0.5, height_l2 - 0.6, 1.0, 0.6)  # beside the driver's PMOS source strip
    bridge_implant(block, row2, (buffer["p"], driver["p"]))
    bottom = row2.y0
    for x in (SLB_X, SL_X):
        lane(block, x, bottom + 0.145, switch)

    # straps, labels, then move the block so that its bottom sits at y = 0
    block.straps(bottom, 0)
    block.label("Metal2", "BL", BL_X, -1.0)
    block.label("Metal2", "BLB", BLB_X, -1.0)
    block.label("Metal4", "SL", SL_X, bottom + 1.0)
    block.label("Metal4", "SLB", SLB_X, bottom + 1.0)
    block.label("Metal1", "VSS", CENTER, -RAIL / 2)
    block.label("Metal1", "VDD", CENTER, row.y0 + RAIL / 2)
    block.finish()
    block.cell.transform(pya.Trans(0, nm(-bottom)))
    block.labels = {key: (x, y - bottom) for key, (x, y) in block.labels.items()}
    block.height = -bottom
    return block


# latch-node precharge, the column's bottom block
def draw_precharge():
    block = Block("precharge")
    top = 1.7 + max(SIZES[name][1] for name in ("XMP1", "XMP2", "XMEQ"))
    height = top + 1.1
    block.rect("Metal1", 0, 0, PITCH, RAIL)
    block.stack("Metal1", "Metal4", VDD_X, 0)
    # a tap as wide as the well's generated buried layer, so the two merge without a notch
    block.tap("ntap1", 0.7, 0, PITCH - 1.4, 1.0)
    block.rect("NWell", 0, 0, PITCH, top + 0.6)

    devices = {}
    width = {name: activ_size(*SIZES[name])[0] for name in ("XMP1", "XMP2", "XMEQ")}
    for name, x in (("XMP2", 1.0), ("XMEQ", CENTER - width["XMEQ"] / 2), ("XMP1", PITCH - 1.0 - width["XMP1"])):
        devices[name] = block.device(name, x, top - SIZES[name][1])
    strips = {name: sorted((um_box(b) for b in d.strips), key=lambda b: b[0]) for name, d in devices.items()}
    gates = {name: um_box(d.gates[0]) for name, d in devices.items()}

    # PRE_N on one poly bar over the three gates
    block.rect("GatPoly", gates["XMP2"][0], top + 0.2, gates["XMP1"][2], top + 0.5)
    for gate in gates.values():
        block.rect("GatPoly", gate[0], gate[3] - 0.01, gate[2], top + 0.5)
    block.rect("Cont", CENTER - 0.08, top + 0.27, CENTER + 0.08, top + 0.43)
    block.rect("Metal1", CENTER - 0.15, top + 0.2, CENTER + 0.15, top + 0.5)
    block.stack("Metal1", "Metal3", CENTER, top + 0.35, pad=TRACK_PAD)
    block.hwire("Metal3", 0, PITCH, top + 0.35, 0.2)
    block.label("Metal3", "PRE_N", CENTER, top + 0.35)

    # supplies to the rail, latch nodes bridged in Metal1 and fed from their Metal4 columns
    for name, index in (("XMP2", 0), ("XMP1", 1)):
        rail_box = strips[name][index]
        block.rect("Metal1", rail_box[0], RAIL, rail_box[2], rail_box[3])
    node_y = top - 0.3
    for outer, inner, column, via_x in (("XMP2", 0, SLB_X, 2.15), ("XMP1", 1, SL_X, PITCH - 2.15)):
        side = strips[outer][1 - inner]
        equalizer = strips["XMEQ"][inner]
        block.rect("Metal1", min(side[0], equalizer[0]), node_y - 0.155, max(side[2], equalizer[2]), node_y + 0.155)
        block.stack("Metal2", "Metal4", column, node_y, pad={"Metal2": False, "Metal3": (0.38, 0.38), "Metal4": False})
        stub(block, "Metal2", column, via_x, node_y)
        block.via("Metal1", via_x, node_y, bottom_pad=False, top_pad=False)
        block.vwire("Metal4", column, node_y - 0.145, height, 0.2)
    block.label("Metal4", "SL", SL_X, height - 0.5)
    block.label("Metal4", "SLB", SLB_X, height - 0.5)
    block.label("Metal1", "VDD", CENTER, RAIL / 2)
    block.straps(0, height)
    block.finish()
    block.height = height
    return block


def draw_core(blocks):
    core = Block("column_core")
    y = 0.0
    for name in ("precharge", "sense_amp", "write_driver"):
        core.cell.insert(pya.CellInstArray(blocks[name].cell.cell_index(), pya.Trans(0, nm(y))))
        blocks[name].y = y
        y += blocks[name].height

    # cells, row 0 nearest the periphery; odd rows mirrored so that neighbours share a rail
    array_y = y
    for row in range(16):
        if row % 2:
            trans = pya.Trans(pya.Trans.M0, 0, nm(array_y + (row + 1) * CELL_HEIGHT))
            wordline = array_y + (row + 1) * CELL_HEIGHT - WORDLINE_Y
        else:
            trans = pya.Trans(0, nm(array_y + row * CELL_HEIGHT))
            wordline = array_y + row * CELL_HEIGHT + WORDLINE_Y
        core.cell.insert(pya.CellInstArray(blocks["bitcell"].cell.cell_index(), trans))
        core.label("Metal3", "WL%d" % row, CENTER, wordline)
    core.height = array_y + 16 * CELL_HEIGHT

    # ports of the blocks, labelled again in the top cell
    for block_name, metal, net in (("sense_amp", "Metal3", "VCLAMP"), ("sense_amp", "Metal3", "SAE"),
                                   ("sense_amp", "Metal2", "OUT"), ("sense_amp", "Metal2", "OUTB"),
                                   ("precharge", "Metal3", "PRE_N"), ("write_driver", "Metal3", "RST"),
                                   ("write_driver", "Metal3", "WRS"), ("write_driver", "Metal3", "D"),
                                   ("write_driver", "Metal3", "TME"), ("write_driver", "Metal3", "TPA"),
                                   ("write_driver", "Metal3", "TPB"), ("write_driver", "Metal1", "VDD"),
                                   ("write_driver", "Metal1", "VSS")):
        x, y_label = blocks[block_name].labels[(metal, net)]
        core.label(metal, net, x, y_label + blocks[block_name].y)
    return core


def picture(path):
    """The core lying on its side, with the kit's layer colours, as a small PNG for the documents."""
    view = pya.LayoutView()
    view.load_layout(GDS, True)
    view.load_layer_props(os.path.join(KIT_PYTHON, "..", "tech", "sg13g2.lyp"))
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    shown = view.cellview(0).layout()
    turned = shown.create_cell("column_core_turned")
    turned.insert(pya.CellInstArray(shown.cell("column_core").cell_index(), pya.Trans(pya.Trans.R90)))
    view.cellview(0).cell = turned
    view.max_hier()
    view.zoom_fit()
    view.save_image(path, 2000, 140)


def main():
    blocks = {"bitcell": draw_bitcell(), "write_driver": draw_write_driver(),
              "sense_amp": draw_sense_amp(), "precharge": draw_precharge()}
    blocks["write_driver"].height = sum(h for _, h, _ in WD_ROWS)
    core = draw_core(blocks)
    layout.cleanup()
    os.makedirs(os.path.dirname(GDS), exist_ok=True)
    layout.write(GDS)
    for name, block in blocks.items():
        height = block.height if name != "bitcell" else CELL_HEIGHT
        print("%-12s %5.2f x %6.2f um" % (name, PITCH, height))
    print("%-12s %5.2f x %6.2f um" % ("column_core", PITCH, core.height))
    picture(PNG)


if __name__ == "__main__":
    main()
