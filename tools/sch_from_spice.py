#!/usr/bin/env python3
"""Draw an xschem schematic of kit devices from a leaf cell's SPICE source."""
import os
import re
import shutil
import sys
from pathlib import Path

KIT = "sky130_fd_pr__"

SYMBOL_DIRS = [
    Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "sky130A/libs.tech/xschem",
    Path(shutil.which("xschem") or "/nonexistent").resolve().parent.parent / "share/xschem/xschem_library",
]


def symbol_pins(symbol):
    """Pin names and centres of a symbol, in the order xschem lists them."""
    for folder in SYMBOL_DIRS:
        path = folder / symbol
        if path.exists():
            pins = []
            for line in path.read_text().splitlines():
                match = re.match(r"B 5 (\S+) (\S+) (\S+) (\S+) \{name=(\w+)", line)
                if match:
                    x1, y1, x2, y2 = map(float, match.groups()[:4])
                    pins.append((match.group(5), round((x1 + x2) / 2), round((y1 + y2) / 2)))
            return pins
    fail(f"no symbol {symbol} under {', '.join(map(str, SYMBOL_DIRS))}")


def stub(x, y, length=20):
    if abs(x) >= abs(y):
        return (length if x > 0 else -length), 0
    return 0, (length if y > 0 else -length)


COLUMNS = 5
PITCH_X = 560
PITCH_Y = 360


def fail(message):
    sys.exit(f"sch_from_spice: {message}")


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    return lines


def parse(path):
    cell, ports, direction, devices = None, [], {}, []
    for number, line in enumerate(logical_lines(path.read_text()), 1):
        body, _, reason = line.partition(";")
        body, reason = body.strip(), reason.strip()
        lower = body.lower()
        if not body:
            continue
        if lower.startswith("*.pininfo"):
            for item in body.split()[1:]:
                name, _, kind = item.partition(":")
                direction[name] = kind.upper()
            continue
        if body.startswith("*"):
            continue
        if lower.startswith(".subckt"):
            words = body.split()
            cell, ports = words[1], words[2:]
            continue
        if lower.startswith(".ends"):
            break
        if cell is None:
            fail(f"{path}:{number}: device before .subckt")
        words = body.split()
        name = words[0]
        params = dict(w.split("=", 1) for w in words[1:] if "=" in w)
        positional = [w for w in words[1:] if "=" not in w]
        if name[0] in "Cc":
            nodes, value = positional[:2], positional[2]
            devices.append(dict(name=name, kind="capa", symbol="devices/capa.sym",
                                nodes=nodes, attrs={"value": value}, reason=reason))
            continue
        if name[0] not in "Xx":
            fail(f"{path}:{number}: only kit devices (X...) and wire loads (C...) are drawn")
        model = positional[-1]
        if not model.startswith(KIT):
            fail(f"{path}:{number}: {model} is not a kit device")
        model = model[len(KIT):]
        nodes = positional[:-1]
        if re.match(r"[np]fet", model):
            kind, symbol = "mos", f"sky130_fd_pr/{model}.sym"
        elif model.startswith("cap_mim"):
            kind, symbol = model, f"sky130_fd_pr/{model}.sym"
        elif model.startswith("res_"):
            kind, symbol = "res", f"sky130_fd_pr/{model}.sym"
        elif model.startswith("pnp_05v5"):
            kind, symbol = "pnp", "sky130_fd_pr/pnp_05v5.sym"
        else:
            fail(f"{path}:{number}: no symbol for {model}")
        attrs = {"model": model, "spiceprefix": "X"}
        for key, value in params.items():
            attrs["mult" if key == "m" else key] = value
        devices.append(dict(name=name[1:] if len(name) > 1 else name, kind=kind, symbol=symbol,
                            nodes=nodes, attrs=attrs, reason=reason))
    if cell is None:
        fail(f"{path}: no .subckt")
    return cell, ports, direction, devices


def attribute_text(attrs):
    return " ".join(f"{k}={v}" for k, v in attrs.items())


def draw(path):
    cell, ports, direction, devices = parse(path)
    out = ["v {xschem version=3.4.7 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}"]
    out.append(f"T {{{cell}: drawn by tools/sch_from_spice.py from {path.name}; edit that file}}"
               " -40 -160 0 0 0.4 0.4 {}")

    pin_symbol = {"I": "devices/ipin.sym", "O": "devices/opin.sym"}
    for index, port in enumerate(ports):
        x, y = -400, index * 40
        symbol = pin_symbol.get(direction.get(port, "B"), "devices/iopin.sym")
        out.append(f"C {{{symbol}}} {x} {y} 0 0 {{name=p{index + 1} lab={port}}}")

    for index, device in enumerate(devices):
        x = (index % COLUMNS) * PITCH_X
        y = (index // COLUMNS) * PITCH_Y
        attrs = dict(device["attrs"])
        attrs = {"name": device["name"], **attrs}
        out.append(f"C {{{device['symbol']}}} {x} {y} 0 0 {{{attribute_text(attrs)}}}")
        pins = symbol_pins(device["symbol"])
        if len(pins) != len(device["nodes"]):
            fail(f"{path}: {device['name']} has {len(device['nodes'])} nodes, its symbol {len(pins)}")
        for (pin, dx, dy), node in zip(pins, device["nodes"]):
            sx, sy = stub(dx, dy)
            x1, y1 = x + dx, y + dy
            x2, y2 = x1 + sx, y1 + sy
            out.append(f"N {x1} {y1} {x2} {y2} {{lab={node}}}")
            flip = 1 if sx < 0 else 0
            out.append(f"C {{devices/lab_pin.sym}} {x2} {y2} 0 {flip} {{name=l{len(out)} lab={node}}}")
        if device["reason"]:
            text = device["reason"].replace("{", "(").replace("}", ")")
            out.append(f"T {{{text}}} {x - 60} {y + 70} 0 0 0.2 0.2 {{}}")
    return "\n".join(out) + "\n"


if __name__ == "__main__":
    if len(sys.argv) != 2:
        fail("usage: sch_from_spice.py CELL.cir")
    sys.stdout.write(draw(Path(sys.argv[1])))
