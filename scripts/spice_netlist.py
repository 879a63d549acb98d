#!/usr/bin/env python3
"""Write a Yosys JSON netlist of kit standard cells as an ngspice subcircuit."""

import argparse
import json
import os
import re
import sys
from collections import Counter

SUPPLIES = ("VDD", "VSS")
TIE_CELLS = {"1": ("sg13g2_tiehi", "L_HI"), "0": ("sg13g2_tielo", "L_LO")}
DEVICE_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")


class NetlistError(Exception):
    pass


def kit_cells_path():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise NetlistError("PDK_ROOT is not set and no --cells file was given")
    return os.path.join(root, "ihp-sg13g2", "libs.ref", "sg13g2_stdcell", "spice", "sg13g2_stdcell.spice")


def read_kit_cells(path):
    """Return {cell: (pins, transistor count)} from the .subckt blocks of a SPICE file."""
    with open(path) as handle:
        lines = handle.read().splitlines()

    # Join continuation lines
    joined = []
    for line in lines:
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)

    cells = {}
    current = None
    for line in joined:
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            current = words[1]
            pins = [word for word in words[2:] if "=" not in word]
            cells[current] = [pins, 0]
        elif keyword == ".ends":
            current = None
        elif current and keyword[0] in "xm" and any(word.lower() in DEVICE_MODELS for word in words):
            cells[current][1] += 1
    if not cells:
        raise NetlistError(f"no .subckt found in {path}")
    return {name: (pins, count) for name, (pins, count) in cells.items()}


def spice_name(text):
    name = re.sub(r"[^A-Za-z0-9_]", "_", text)
    name = re.sub(r"_+", "_", name).strip("_")
    return name or "net"


class Names:
    """Unique names, compared without case as ngspice does."""

    def __init__(self, reserved=()):
        self.taken = {word.lower() for word in reserved}

    def claim(self, base):
        name = base
        suffix = 2
        while name.lower() in self.taken:
            name = f"{base}_{suffix}"
            suffix += 1
        self.taken.add(name.lower())
        return name


def port_bit_names(name, port):
    bits = port["bits"]
    if len(bits) == 1:
        return [spice_name(name)]
    offset = port.get("offset", 0)
    indices = [offset + i for i in range(len(bits))]
    if port.get("upto"):
        indices.reverse()
    return [f"{spice_name(name)}{index}" for index in indices]


def order_ports(module, order):
    ports = module["ports"]
    if not order:
        return list(ports)
    missing = [name for name in order if name not in ports]
    if missing:
        raise NetlistError(f"--ports names {', '.join(missing)}, not a port of the module")
    left = [name for name in ports if name not in order]
    if left:
        raise NetlistError(f"--ports leaves out the module port(s) {', '.join(left)}")
    if len(set(order)) != len(order):
        raise NetlistError("--ports lists a port twice")
    return list(order)


def choose_top(design, top):
    modules = design.get("modules", {})
    if top:
        if top not in modules:
            raise NetlistError(f"module {top} is not in the JSON netlist")
        return top
    tops = [name for name, module in modules.items() if int(str(module.get("attributes", {}).get("top", "0")), 2)]
    if len(tops) != 1:
        raise NetlistError("cannot tell the top module, give --top")
    return tops[0]


def netlist(design, kit, top=None, port_order=None):
    """Return (subcircuit text, cell counter, transistor count)."""
    top = choose_top(design, top)
    module = design["modules"][top]
    net_names = {}
    names = Names(SUPPLIES)
    supplies = {supply.lower() for supply in SUPPLIES}

    # Port nets
    port_nodes = []
    tie_instances = []
    for port in order_ports(module, port_order):
        for bit, name in zip(module["ports"][port]["bits"], port_bit_names(port, module["ports"][port])):
            if name.lower() in supplies:
                raise NetlistError(f"port {port} clashes with the supply {name}")
            if name.lower() in names.taken:
                raise NetlistError(f"port bit {name} is named twice after flattening")
            names.claim(name)
            port_nodes.append(name)
            if bit in TIE_CELLS:
                if module["ports"][port]["direction"] != "output":
                    raise NetlistError(f"input port {name} is tied to a constant")
                tie_instances.append((TIE_CELLS[bit], name))
            elif isinstance(bit, int):
                if bit in net_names:
                    raise NetlistError(f"ports {net_names[bit]} and {name} are the same net, which a subcircuit cannot express")
                net_names[bit] = name
            else:
                raise NetlistError(f"port bit {name} is undriven ({bit})")

    # Internal nets
    candidates = {}
    for raw, entry in module.get("netnames", {}).items():
        if entry.get("hide_name"):
            continue
        bits = entry["bits"]
        for position, bit in enumerate(bits):
            if not isinstance(bit, int) or bit in net_names:
                continue
            label = spice_name(raw) if len(bits) == 1 else f"{spice_name(raw)}_{entry.get('offset', 0) + position}"
            key = (raw.count("."), len(label), label)
            if bit not in candidates or key < candidates[bit]:
                candidates[bit] = key

    def node(bit, where):
        if bit in ("x", "z"):
            raise NetlistError(f"{where} is unconnected ({bit})")
        if not isinstance(bit, int):
            raise NetlistError(f"{where} has an unexpected connection {bit!r}")
        if bit not in net_names:
            label = candidates[bit][2] if bit in candidates else f"net{bit}"
            net_names[bit] = names.claim(label)
        return net_names[bit]

    # Constants on cell pins
    tie_nets = {}

    def constant(value):
        if value not in tie_nets:
            cell, pin = TIE_CELLS[value]
            tie_nets[value] = names.claim("tie_hi" if value == "1" else "tie_lo")
            tie_instances.append(((cell, pin), tie_nets[value]))
        return tie_nets[value]

    # Instances
    instance_names = Names()
    lines = []
    counts = Counter()
    transistors = 0
    anonymous = 0
    for raw, cell in module.get("cells", {}).items():
        kind = cell["type"]
        if kind not in kit:
            raise NetlistError(f"cell {raw} is of type {kind}, which the kit subcircuits do not define")
        pins, devices = kit[kind]
        connections = cell.get("connections", {})
        extra = [pin for pin in connections if pin not in pins]
        if extra:
            raise NetlistError(f"cell {raw} ({kind}) connects pin(s) {', '.join(extra)}, not in the kit subcircuit")
        for pin in connections:
            if pin in SUPPLIES:
                raise NetlistError(f"cell {raw} ({kind}) connects its supply pin {pin} in the netlist")
        missing = [pin for pin in pins if pin not in SUPPLIES and pin not in connections]
        if missing:
            raise NetlistError(f"cell {raw} ({kind}) leaves pin(s) {', '.join(missing)} unconnected")

        nodes = []
        for pin in pins:
            if pin in SUPPLIES:
                nodes.append(pin)
                continue
            bits = connections[pin]
            where = f"pin {pin} of cell {raw} ({kind})"
            if len(bits) != 1:
                raise NetlistError(f"{where} has {len(bits)} bits")
            bit = bits[0]
            if bit in TIE_CELLS:
                if cell.get("port_directions", {}).get(pin) == "output":
                    raise NetlistError(f"{where} is an output tied to a constant")
                nodes.append(constant(bit))
            else:
                nodes.append(node(bit, where))

        if cell.get("hide_name"):
            anonymous += 1
            label = f"Xg{anonymous}"
        else:
            label = "X" + spice_name(raw)
        lines.append(f"{instance_names.claim(label)} {' '.join(nodes)} {kind}")
        counts[kind] += 1
        transistors += devices

    for (kind, pin), net in tie_instances:
        if kind not in kit:
            raise NetlistError(f"a constant needs {kind}, which the kit subcircuits do not define")
        pins, devices = kit[kind]
        nodes = [pin_name if pin_name in SUPPLIES else net for pin_name in pins]
        lines.append(f"{instance_names.claim('Xtie_' + net)} {' '.join(nodes)} {kind}")
        counts[kind] += 1
        transistors += devices

    text = [f"* {top}: {sum(counts.values())} kit cells, {transistors} transistors",
            f".subckt {top} {' '.join(port_nodes)} {' '.join(SUPPLIES)}"]
    text += lines
    text.append(f".ends {top}")
    return "\n".join(text) + "\n", counts, transistors


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("json", help="Yosys write_json output")
    parser.add_argument("output", help="SPICE file to write")
    parser.add_argument("--top", help="module to write (default: the one marked top)")
    parser.add_argument("--ports", help="subcircuit port order as a list of module port names, buses expanded LSB first")
    parser.add_argument("--cells", help="kit standard-cell SPICE (default: the one under $PDK_ROOT)")
    args = parser.parse_args(argv)

    try:
        kit = read_kit_cells(args.cells or kit_cells_path())
        with open(args.json) as handle:
            design = json.load(handle)
        order = args.ports.replace(",", " ").split() if args.ports else None
        text, counts, transistors = netlist(design, kit, args.top, order)
    except (NetlistError, OSError, json.JSONDecodeError) as error:
        print(f"spice_netlist: error: {error}", file=sys.stderr)
        return 1
    except KeyError as error:
        print(f"spice_netlist: error: malformed JSON netlist, no key {error}", file=sys.stderr)
        return 1

    directory = os.path.dirname(args.output)
    if directory:
        os.makedirs(directory, exist_ok=True)
    with open(args.output, "w") as handle:
        handle.write(text)
    for kind, count in sorted(counts.items()):
        print(f"{count:4d} {kind}")
    print(f"{sum(counts.values()):4d} cells, {transistors} transistors -> {args.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
