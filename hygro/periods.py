"""Period measurement of ulua-hygro: T_off, T_ref, T_x and M for each cycle of OUT."""
from __future__ import annotations

import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

PHASES = 8
CAPACITORS = ("off", "ref", "x")
LABEL_COLUMNS = ("sel1", "sel0", "ph2", "ph1", "ph0")
COLUMNS = ("time", "out") + LABEL_COLUMNS


class PeriodError(ValueError):
    """The edge train or its labels can't be measured."""


@dataclass(frozen=True)
class Cycle:
    start: float
    end: float
    t_off: float
    t_ref: float
    t_x: float

    @property
    def m(self) -> float:
        return (self.t_x - self.t_off) / (self.t_ref - self.t_off)


def crossings(times, values, threshold):
    """Times at which a waveform crosses the threshold, either way, by linear interpolation."""
    found = []
    for k in range(1, len(times)):
        before, after = values[k - 1] - threshold, values[k] - threshold
        if (before < 0) != (after < 0):
            fraction = before / (before - after)
            found.append(times[k - 1] + fraction * (times[k] - times[k - 1]))
    return found


def labels_at(times, columns, edge_times, threshold):
    """SEL and PH as held just before each edge: the interval that the edge ends."""
    labels = []
    index = 0
    for edge in edge_times:
        while index + 1 < len(times) and times[index + 1] < edge:
            index += 1
        bits = [columns[name][index] > threshold for name in LABEL_COLUMNS]
        sel = 2 * bits[0] + bits[1]
        ph = 4 * bits[2] + 2 * bits[3] + bits[4]
        labels.append((sel, ph))
    return labels


def cycles_from_edges(edge_times, labels):
    """Whole cycles: 24 consecutive intervals labelled C_off 0-7, C_ref 0-7, C_x 0-7, followed by C_off 0.

    The sequencer marks a restarted cycle only after its damaged edge, so a cycle counts once the
    interval after it has started as the next cycle's first phase."""
    if len(edge_times) != len(labels):
        raise PeriodError("edge and label counts differ")
    expected = [(capacitor, phase) for capacitor in range(3) for phase in range(PHASES)]
    found = []
    k = 1
    while k + 24 < len(edge_times):
        if [labels[k + j] for j in range(24)] == expected and labels[k + 24] == expected[0]:
            lengths = [edge_times[k + j] - edge_times[k + j - 1] for j in range(24)]
            totals = [sum(lengths[PHASES * c:PHASES * (c + 1)]) for c in range(3)]
            found.append(Cycle(edge_times[k - 1], edge_times[k + 23], *totals))
            k += 24
        else:
            k += 1
    return found


def column_name(header):
    """v(out) is read as out; currents keep their i(...)."""
    name = header.lower()
    return name[2:-1] if name.startswith("v(") and name.endswith(")") else name


def capacitor_runs(edge_times, labels):
    """(capacitor, start, T) of every 8 consecutive intervals labelled phase 0 to 7 of one capacitor.

    These stand even where a faulty capacitor breaks the cycle around them."""
    if len(edge_times) != len(labels):
        raise PeriodError("edge and label counts differ")
    runs = []
    k = 1
    while k + PHASES - 1 < len(edge_times):
        capacitor = labels[k][0]
        if [labels[k + j] for j in range(PHASES)] == [(capacitor, p) for p in range(PHASES)]:
            runs.append((capacitor, edge_times[k - 1], edge_times[k + PHASES - 1] - edge_times[k - 1]))
            k += PHASES
        else:
            k += 1
    return runs


def read_waveforms(path):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise PeriodError(f"{path}: no such waveform file")
    lines = path.read_text().splitlines()
    if not lines:
        raise PeriodError(f"{path}: empty")
    header = [column_name(name) for name in lines[0].split()]
    missing = [name for name in COLUMNS if name not in header]
    if missing:
        raise PeriodError(f"{path}: no column {', '.join(missing)} in the header")
    data = {name: [] for name in header}
    for number, line in enumerate(lines[1:], 2):
        words = line.split()
        if len(words) != len(header):
            raise PeriodError(f"{path}:{number}: {len(words)} values, the header has {len(header)}")
        try:
            values = [float(word) for word in words]
        except ValueError as error:
            raise PeriodError(f"{path}:{number}: {error}") from None
        if not all(math.isfinite(value) for value in values):
            raise PeriodError(f"{path}:{number}: a value is not finite")
        for name, value in zip(header, values):
            data[name].append(value)
    times = data["time"]
    if len(times) < 2:
        raise PeriodError(f"{path}: fewer than two points")
    if any(later < earlier for earlier, later in zip(times, times[1:])):
        raise PeriodError(f"{path}: time runs backwards")
    return data


def measure(path, vdd):
    """Every complete cycle in a waveform file."""
    return measure_waveforms(read_waveforms(path), vdd, str(path))


def measure_waveforms(data, vdd, source="waveforms"):
    """Every complete cycle in waveforms read by read_waveforms."""
    threshold = vdd / 2
    edges = crossings(data["time"], data["out"], threshold)
    labels = labels_at(data["time"], data, edges, threshold)
    cycles = cycles_from_edges(edges, labels)
    if not cycles:
        raise PeriodError(f"{source}: no complete cycle among {len(edges)} OUT edges")
    return cycles


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("waveforms", help="ngspice wrdata file with time, out, sel1, sel0, ph2, ph1, ph0")
    parser.add_argument("--vdd", type=float, required=True, help="logic high level, V")
    arguments = parser.parse_args(argv)
    try:
        cycles = measure(arguments.waveforms, arguments.vdd)
    except PeriodError as error:
        sys.exit(f"periods: {error}")
    print(f"{'cycle':>5} {'start_us':>9} {'t_off_us':>9} {'t_ref_us':>9} {'t_x_us':>9} {'m':>9}")
    for number, cycle in enumerate(cycles):
        print(f"{number:5d} {cycle.start * 1e6:9.3f} {cycle.t_off * 1e6:9.4f} "
              f"{cycle.t_ref * 1e6:9.4f} {cycle.t_x * 1e6:9.4f} {cycle.m:9.5f}")


if __name__ == "__main__":
    main()
