#!/usr/bin/env python3
"""SPICE netlist of a Yosys-mapped design (write_json) on the kit's standard cells."""
import json
import re
import sys
from pathlib import Path

POWER = {"VPWR": "VPWR", "VPB": "VPWR", "VGND": "VGND", "VNB": "VGND"}


def subckt_pins(library):
    pins = {}
    text = Path(library).read_text().replace("\n+", " ")
    for match in re.finditer(r"(?im)^\.subckt\s+(\S+)\s+([^\n]*)$", text):
        pins[match.group(1)] = [p for p in match.group(2).split() if "=" not in p]
    return pins


def net_names(module):
    names = {}
    for name, net in sorted(module["netnames"].items(), key=lambda item: item[1].get("hide_name", 0)):
        for index, bit in enumerate(net["bits"]):
            if isinstance(bit, int) and bit not in names:
                clean = re.sub(r"[^\w]", "_", name.lstrip("\\$")).strip("_")
                clean = clean if clean[:1].isalpha() else f"n_{clean}"
                names[bit] = clean if len(net["bits"]) == 1 else f"{clean}_{index}"
    return names


def main(design, top, library, output):
    module = json.loads(Path(design).read_text())["modules"][top]
    pins = subckt_pins(library)
    names = net_names(module)
    constant = {"0": "VGND", "1": "VPWR"}

    def node(bit):
        if isinstance(bit, str):
            if bit not in constant:
                sys.exit(f"gates_to_spice: undriven bit {bit!r}")
            return constant[bit]
        return names[bit]

    ports = []
    for name, port in module["ports"].items():
        ports += [node(bit) for bit in port["bits"]]
    lines = [f"* {top} mapped on standard cells: written by tools/gates_to_spice.py from {Path(design).name}",
             f".subckt {top}_gates VPWR VGND {' '.join(ports)}"]
    for index, (name, cell) in enumerate(module["cells"].items()):
        kind = cell["type"]
        if kind not in pins:
            sys.exit(f"gates_to_spice: {kind} is not in {library}")
        connections = cell["connections"]
        nodes = [POWER[p] if p in POWER else node(connections[p][0]) if p in connections
                 else f"open_{index}_{p}" for p in pins[kind]]
        lines.append(f"x{index} {' '.join(nodes)} {kind}")
    lines.append(f".ends {top}_gates")
    Path(output).write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    if len(sys.argv) != 5:
        sys.exit("usage: gates_to_spice.py DESIGN.json TOP LIBRARY.spice OUTPUT.spice")
    main(*sys.argv[1:])
