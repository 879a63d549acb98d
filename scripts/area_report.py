#!/usr/bin/env python3
"""Device, resistor and MIM area of the blocks that stay schematic, from their SPICE subcircuits."""

import argparse
import re
import sys
from collections import defaultdict
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SCALE = {"": 1.0, "u": 1.0, "n": 1e-3, "m": 1e3}

# what each kit element contributes: gate area W x L, resistor body W x L, MIM plate W x L
KINDS = {"sg13_lv_nmos": "gate", "sg13_lv_pmos": "gate", "rhigh": "resistor", "rppd": "resistor",
         "rsil": "resistor", "cap_cmim": "mim"}


class AreaError(Exception):
    pass


def microns(text, where):
    match = re.fullmatch(r"([0-9.]+(?:e-?[0-9]+)?)([unm]?)", text.strip().lower())
    if not match:
        raise AreaError(f"{where}: cannot read the size {text!r}")
    return float(match.group(1)) * SCALE[match.group(2)]


def parse(paths):
    """{subcircuit: [(kind, area um2) or ('call', name)]} from SPICE files."""
    circuits, current = defaultdict(list), None
    for path in paths:
        lines = Path(path).read_text().splitlines()
        for number, line in enumerate(lines, start=1):
            where = f"{path}:{number}"
            words = line.split()
            if not words or words[0].startswith("*"):
                continue
            head = words[0].lower()
            if head == ".subckt":
                current = words[1]
                circuits[current]
            elif head == ".ends":
                current = None
            elif head.startswith("x") and current is not None:
                sizes = dict(word.lower().split("=", 1) for word in words if "=" in word)
                model = next((word for word in words[1:] if "=" not in word and word.lower() in KINDS), None)
                if model:
                    if "w" not in sizes or "l" not in sizes:
                        raise AreaError(f"{where}: {model} without w and l")
                    area = microns(sizes["w"], where) * microns(sizes["l"], where)
                    circuits[current].append((KINDS[model.lower()], area * float(sizes.get("m", "1"))))
                else:
                    names = [word for word in words[1:] if "=" not in word]
                    if not names:
                        raise AreaError(f"{where}: an instance with no subcircuit name")
                    circuits[current].append(("call", names[-1]))
    return circuits


def totals(circuits, name, seen=()):
    """{kind: um2} of one subcircuit with everything it instantiates."""
    if name not in circuits:
        raise AreaError(f"no subcircuit {name}")
    if name in seen:
        raise AreaError(f"subcircuit {name} instantiates itself")
    result = defaultdict(float)
    for kind, value in circuits[name]:
        if kind == "call":
            if value in circuits:
                for inner, area in totals(circuits, value, seen + (name,)).items():
                    result[inner] += area
            elif not value.startswith("cparasitic"):
                raise AreaError(f"{name} calls {value}, which is in none of the files")
        else:
            result[kind] += value
    return result


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("blocks", nargs="*", default=["row_decoder", "clamp_bias"])
    args = parser.parse_args(argv)
    try:
        circuits = parse(sorted((ROOT / "circuits").glob("*.sp")))
        print("| Block | Gate area (um2) | Resistor bodies (um2) | MIM plates (um2) |")
        print("|---|---|---|---|")
        for block in args.blocks:
            area = totals(circuits, block)
            print(f"| {block} | {area['gate']:.1f} | {area['resistor']:.1f} | {area['mim']:.1f} |")
    except (AreaError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
