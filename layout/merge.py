#!/usr/bin/env python3
"""Merge the parallel fingers of a Magic extraction into one device each, with m= and the junctions summed.

Magic gives every finger a device of its own and puts a node's whole junction area on one of them,
so a plain M= merge would count that area M times. Here the fingers of one size between the same
nets are summed, each merged device carries the mean share, and mult (MF for a MIM) is set with m
so that the kit's mismatch shrinks with the device's size as it does on the schematic.
"""
import sys
from collections import OrderedDict

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
JUNCTIONS = ("ad", "as", "pd", "ps")


def number(text):
    text = text.lower()
    for suffix in ("meg", "f", "p", "n", "u", "m", "k", "g"):
        if text.endswith(suffix):
            return float(text[: -len(suffix)]) * SCALE[suffix]
    return float(text)


def merge(lines):
    devices = OrderedDict()
    others = []
    for line in lines:
        words = line.split()
        if not words or words[0][0].upper() != "X" or not any("sky130_fd_pr__" in w for w in words):
            others.append(line)
            continue
        model_at = next(k for k, w in enumerate(words) if w.startswith("sky130_fd_pr__"))
        nets, model = words[1:model_at], words[model_at]
        params = dict(w.split("=", 1) for w in words[model_at + 1:])
        values = {key.lower(): number(value) for key, value in params.items()}
        count = values.pop("m", 1.0)
        if len(nets) == 4:
            drain, gate, source, body = nets
            if drain > source:
                drain, source = source, drain
                values["ad"], values["as"] = values.get("as", 0.0), values.get("ad", 0.0)
                values["pd"], values["ps"] = values.get("ps", 0.0), values.get("pd", 0.0)
            nets = [drain, gate, source, body]
        size = tuple(sorted((k, v) for k, v in values.items() if k not in JUNCTIONS))
        key = (model, tuple(nets), size)
        entry = devices.setdefault(key, {"count": 0.0, **{j: 0.0 for j in JUNCTIONS}})
        entry["count"] += count
        for j in JUNCTIONS:
            entry[j] += values.get(j, 0.0) * count
    merged = []
    for number_, ((model, nets, size), entry) in enumerate(devices.items()):
        count = entry["count"]
        words = [f"X{number_}", *nets, model]
        words += [f"{k}={v:.6g}" for k, v in size]
        if len(nets) == 4:
            words += [f"{j}={entry[j] / count:.6g}" for j in JUNCTIONS]
        # the kit scales a device's mismatch by its mult (a MIM's by MF): without it, m copies would
        # all share one finger's offset
        copies = "MF" if "cap_mim" in model else "mult"
        words.append(f"{copies}={count:g} m={count:g}")
        merged.append(" ".join(words))
    return others, merged


def main():
    source, target = sys.argv[1], sys.argv[2]
    lines = open(source).read().splitlines()
    others, merged = merge(lines)
    ends = next(k for k, line in enumerate(others) if line.lower().startswith(".ends"))
    with open(target, "w") as out:
        out.write("\n".join(others[:ends] + merged + others[ends:]) + "\n")


if __name__ == "__main__":
    main()
