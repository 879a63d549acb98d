"""Devices of the extracted column core, found by their connections."""

import re
from dataclasses import dataclass, field


class NetlistError(RuntimeError):
    pass


@dataclass
class Device:
    name: str
    drain: str
    gate: str
    source: str
    bulk: str
    model: str
    params: dict = field(default_factory=dict)

    @property
    def channel(self):
        return {self.drain, self.source}

    def size(self, key):
        return spice_number(self.params[key])

    def probe(self, instance, quantity):
        """ngspice vector of one operating-point quantity of the kit device inside this subcircuit call."""
        kind = "nmos" if self.model.endswith("nmos") else "pmos"
        return f"@n.{instance}.{self.name.lower()}.nsg13_lv_{kind}[{quantity}]"


SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}


def spice_number(text):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?\w*", text.strip().lower())
    if not match:
        raise NetlistError(f"not a SPICE number: {text!r}")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


@dataclass
class Capacitor:
    name: str
    nets: tuple
    value: float


def subcircuit(text, name):
    """(ports, devices, capacitors) of one subcircuit in a SPICE text, continuation lines joined."""
    lines, inside, ports, devices, capacitors = [], False, None, [], []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    for line in lines:
        words = line.split()
        if not words:
            continue
        head = words[0].lower()
        if head == ".subckt" and len(words) > 1 and words[1].lower() == name.lower():
            inside, ports = True, words[2:]
        elif inside and head.startswith(".ends"):
            break
        elif inside and head.startswith("x") and len(words) >= 6 and words[5].lower().startswith("sg13_lv_"):
            params = dict(word.split("=", 1) for word in words[6:] if "=" in word)
            devices.append(Device(words[0], *words[1:5], words[5].lower(), params))
        elif inside and head.startswith("c") and len(words) >= 4:
            capacitors.append(Capacitor(words[0], (words[1].lower(), words[2].lower()), spice_number(words[3])))
    if ports is None:
        raise NetlistError(f"no subcircuit {name} in the netlist")
    return ports, devices, capacitors


class Core:
    """The extracted column core's devices that the model's decks probe or alter."""

    def __init__(self, text):
        self.ports, self.devices, self.capacitors = subcircuit(text, "column_core")

    def find(self, what, gate, channel, model=None):
        """Every device (one per finger) with this gate net and these channel nets; at least one must exist."""
        found = [device for device in self.devices
                 if device.gate.lower() == gate.lower()
                 and {net.lower() for net in device.channel} == {net.lower() for net in channel}
                 and (model is None or device.model == model)]
        if not found:
            raise NetlistError(f"the extracted core has no {what} (gate {gate}, channel {' '.join(channel)})")
        return found

    def clamp(self, side):
        bitline, inner = ("bl", "xsa_xl") if side == 0 else ("blb", "xsa_xr")
        return self.find(f"clamp on {bitline}", "VCLAMP", (bitline, inner), "sg13_lv_nmos")

    def isolation(self, side):
        node, inner = ("sl", "xsa_xl") if side == 0 else ("slb", "xsa_xr")
        return self.find(f"isolation device on {node}", "xsa_iso", (node, inner), "sg13_lv_pmos")

    def access(self, row, side):
        bitline, storage = ("bl", f"xcell{row}_q") if side == 0 else ("blb", f"xcell{row}_qb")
        return self.find(f"access device of row {row} on {bitline}", f"WL{row}", (bitline, storage), "sg13_lv_nmos")

    def coupling(self, first, second):
        """Sum of the capacitors drawn between two nets (zero where there are none, as in a schematic)."""
        pair = {first.lower(), second.lower()}
        return sum(capacitor.value for capacitor in self.capacitors if set(capacitor.nets) == pair)

    def on_node(self, node):
        """Every device with a channel terminal on an inner node, with the net at its other end."""
        found = []
        for device in self.devices:
            nets = [device.drain, device.source]
            if node in nets:
                nets.remove(node)
                found.append((device, nets[0]))
        if not found:
            raise NetlistError(f"the extracted core has no device on {node}")
        return found

    def latch(self):
        """The four latch devices of the schematic, each as its list of fingers."""
        return {
            "mnl": self.find("latch NMOS on sl", "slb", ("sl", "xsa_tail"), "sg13_lv_nmos"),
            "mnr": self.find("latch NMOS on slb", "sl", ("slb", "xsa_tail"), "sg13_lv_nmos"),
            "mpl": self.find("latch PMOS on sl", "slb", ("sl", "xsa_head"), "sg13_lv_pmos"),
            "mpr": self.find("latch PMOS on slb", "sl", ("slb", "xsa_head"), "sg13_lv_pmos"),
        }
