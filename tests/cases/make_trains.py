#!/usr/bin/env python3
"""Writes the synthetic OUT edge trains in this folder (run from the project root)."""
from pathlib import Path

VDD = 1.8
EDGE = 2e-9
LABEL_DELAY = 600e-9
HERE = Path(__file__).parent

# Phase lengths in us of one cycle: each capacitor's 8 phases differ, as chopping makes them
KNOWN = {
    "off": [2.60, 2.65, 2.62, 2.63, 2.61, 2.64, 2.62, 2.63],
    "ref": [3.10, 3.15, 3.12, 3.13, 3.11, 3.14, 3.12, 3.13],
    "x": [2.70, 2.75, 2.72, 2.73, 2.71, 2.74, 2.72, 2.73],
}


def labelled_phases(cycles):
    """(length, sel, ph) of an arming ramp, whole cycles and the first phase of the next."""
    intervals = [(1.2e-6, 3, 7)]
    for scale in cycles:
        for sel, name in enumerate(("off", "ref", "x")):
            for ph, length in enumerate(KNOWN[name]):
                intervals.append((length * 1e-6 * scale.get(name, 1.0), sel, ph))
    intervals.append((KNOWN["off"][0] * 1e-6, 0, 0))
    return intervals


def write_train(path, intervals, start=5e-6):
    """OUT toggles at the end of each interval; SEL/PH change LABEL_DELAY after the edge."""
    rows = []

    def row(t, out, label):
        sel, ph = label
        bits = [(sel >> 1) & 1, sel & 1, (ph >> 2) & 1, (ph >> 1) & 1, ph & 1]
        rows.append([t, out] + [VDD * b for b in bits])

    level = 0
    row(0.0, 0.0, intervals[0][1:])
    time = start
    for index, (length, sel, ph) in enumerate(intervals):
        following = intervals[index + 1][1:] if index + 1 < len(intervals) else (sel, ph)
        time += length
        row(time - EDGE / 2, VDD * level, (sel, ph))
        level ^= 1
        row(time + EDGE / 2, VDD * level, (sel, ph))
        row(time + LABEL_DELAY, VDD * level, (sel, ph))
        row(time + LABEL_DELAY + EDGE, VDD * level, following)
    with open(path, "w") as handle:
        handle.write("time v(out) v(sel1) v(sel0) v(ph2) v(ph1) v(ph0)\n")
        for values in rows:
            handle.write(" ".join(f"{v:.12e}" for v in values) + "\n")


if __name__ == "__main__":
    write_train(HERE / "train_one_cycle.dat", labelled_phases([{}]))
    write_train(HERE / "train_two_cycles.dat", labelled_phases([{}, {"x": 1.02}]))
    (HERE / "train_garbled.dat").write_text(
        "time v(out) v(sel1) v(sel0) v(ph2) v(ph1) v(ph0)\n"
        "0.0 0.0 0.0 0.0 0.0 0.0 0.0\n"
        "1.0e-6 1.8 0.0 0.0 0.0 nonsense 0.0\n")
    (HERE / "train_no_labels.dat").write_text(
        "time v(out)\n0.0 0.0\n1.0e-6 1.8\n2.0e-6 0.0\n")
