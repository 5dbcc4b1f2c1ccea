#!/usr/bin/env python3
"""Figures of the full-circuit benches, from the OUT edge train that the deck wrote."""
import argparse
import bisect
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from hygro.periods import (PeriodError, capacitor_runs, crossings, labels_at,  # noqa: E402
                           measure_waveforms, read_waveforms)

SPAN_PF = 100.0
C_OFF_PF = 200.0


def mean_current(data, start, end):
    """Average of i(vsup) over [start, end], by the trapezoid rule."""
    times, current = data["time"], data["i(vsup)"]
    total = 0.0
    for k in range(1, len(times)):
        left, right = max(times[k - 1], start), min(times[k], end)
        if right > left:
            total += 0.5 * (current[k - 1] + current[k]) * (right - left)
    return total / (end - start)


def ideal_m(capacitance_pf):
    return (capacitance_pf - C_OFF_PF) / SPAN_PF


def worst_deviation_pct(points):
    """Largest |M - ideal| over (C in pF, M) points, in % of span."""
    return max(abs(m - ideal_m(c)) for c, m in points) * 100


def first_settled(cycles, release, tolerance):
    """Time from release to the end of the first cycle within tolerance of the last cycle's M."""
    if len(cycles) < 2:
        raise PeriodError(f"{len(cycles)} cycles after the discarded one, wake needs 2 or more")
    settled = cycles[-1].m
    for cycle in cycles[:-1]:
        if abs(cycle.m - settled) <= tolerance:
            return cycle.end - release
    raise PeriodError(f"no cycle before the last one within {tolerance} of M = {settled:.5f}")


def marks_of_samples(data, vdd, prefix):
    """For each sample, the index of the bench's marker signal (prefix0, prefix1, ...) that is high, else None."""
    names = sorted(name for name in data if name.startswith(prefix) and name[len(prefix):].isdigit())
    if not names:
        raise PeriodError(f"the waveforms have no {prefix} signals")
    marks = []
    for k in range(len(data["time"])):
        high = [int(name[len(prefix):]) for name in names if data[name][k] > vdd / 2]
        marks.append(high[0] if len(high) == 1 else None)
    return marks


def cycle_step(data, cycle, vdd):
    """Index of the bench's step signal that is high over all of the cycle's C_x phases, else None.

    The bench changes its step while the sensor is parked, so a cycle belongs to the step under which
    its sensor phases ran."""
    sensor_start = cycle.end - cycle.t_x
    steps = {step for time, step in zip(data["time"], marks_of_samples(data, vdd, "step"))
             if sensor_start <= time <= cycle.end}
    return steps.pop() if len(steps) == 1 else None


def points(data, cycles, vdd, wanted, bench):
    """The first whole cycle of each wanted step; a step with none fails."""
    steps = [cycle_step(data, cycle, vdd) for cycle in cycles]
    chosen = []
    for step in wanted:
        inside = [cycle for cycle, found in zip(cycles, steps) if found == step]
        if not inside:
            raise PeriodError(f"{bench}: step {step} has no whole cycle (steps of the cycles: {steps})")
        chosen.append(inside[0])
    return chosen


def leakage_figures(data, cycles, vdd, mismatch):
    """Leakage errors in pF against the open cycle. A mismatch sample stops after the 500 kOhm
    cycle, as its deck does, since only that figure is judged over samples."""
    open_, *leaky = (c.m for c in points(data, cycles, vdd, (0, 1) if mismatch else (0, 1, 2), "leak"))
    return {name: abs(m - open_) * SPAN_PF for name, m in zip(("err_500k_pf", "err_200k_pf"), leaky)}


def clock_stop_figures(data, vdd):
    """OUT edges after CLK stopped, and the largest DC left across a capacitor at the end."""
    times = data["time"]
    stop = next((t for t, run in zip(times, data["clk_run"]) if t > 1e-6 and run < vdd / 2), None)
    if stop is None:
        raise PeriodError("CLK never stopped")
    edges = [t for t in crossings(times, data["out"], vdd / 2) if t > stop]
    pairs = (("doff", "soff"), ("dref", "sref"), ("dx", "sx"))
    dc = max(abs(data[d][-1] - data[s][-1]) for d, s in pairs)
    return {"stop_us": stop * 1e6, "edges_after_stop": len(edges), "dc_mv": dc * 1e3,
            "run_after_stop_us": (times[-1] - stop) * 1e6}


def shorted_pin_figures(data, vdd):
    """T_ref / T_off of a good sensor (mark 0) against SX shorted (mark 1) and DX shorted (mark 2).

    Each short is thrown a cycle ahead of the one that is marked; ERR and the references are
    watched for as long as the short is on. The sensor's own phases are broken
    by a short and restart the cycle, so under each mark the first whole C_off run and the first
    whole C_ref run after it are taken, wherever they fall. A mark changes just after the edge that
    starts a cycle, so a run's mark is read 1 us into it."""
    times = data["time"]
    marks = marks_of_samples(data, vdd, "mark")

    def mark_at(time):
        return marks[min(bisect.bisect_left(times, time), len(times) - 1)]

    edges = crossings(times, data["out"], vdd / 2)
    runs = capacitor_runs(edges, labels_at(times, data, edges, vdd / 2))
    ratios = []
    for mark in (0, 1, 2):
        inside = [run for run in runs if mark_at(run[1] + 1e-6) == mark and mark_at(run[1] + run[2]) == mark]
        offs = [run for run in inside if run[0] == 0]
        if not offs:
            raise PeriodError(f"mark {mark} has no whole C_off run")
        refs = [run for run in inside if run[0] == 1 and run[1] > offs[0][1]]
        if not refs:
            raise PeriodError(f"mark {mark} has no whole C_ref run after its first C_off run")
        print(f"mark {mark}: T_off {offs[0][2] * 1e6:.4f} us, T_ref {refs[0][2] * 1e6:.4f} us")
        ratios.append(refs[0][2] / offs[0][2])
    figures = {"t_ref_over_off": ratios[0]}
    for mark, pin in ((1, "sx"), (2, "dx")):
        held = [k for k, level in enumerate(data[f"short_{pin}"]) if level > vdd / 2]
        figures[f"{pin}_shift_pct"] = abs(ratios[mark] / ratios[0] - 1) * 100
        figures[f"{pin}_err"] = float(max(data["err"][k] for k in held) > vdd / 2)
        figures[f"{pin}_vcm_min_v"] = min(data["xafe.vcm"][k] for k in held)
        figures[f"{pin}_vcmi_min_v"] = min(data["xafe.vcmi"][k] for k in held)
    return figures


def print_cycle(number, cycle):
    print(f"cycle {number}: start {cycle.start * 1e6:.3f} us, T_off {cycle.t_off * 1e6:.4f} us, "
          f"T_ref {cycle.t_ref * 1e6:.4f} us, T_x {cycle.t_x * 1e6:.4f} us, M {cycle.m:.5f}")


def conversion_figures(data, vdd):
    """The first cycle's periods, M and supply current, then the shorted pins' figures if the run
    went on to short them. The cycle must have ended before SX was first shorted."""
    if "shorts_on" not in data:
        raise PeriodError("the waveforms have no shorts_on signal")
    shorts = data["shorts_on"][0] > 0.5
    thrown = next((t for t, level in zip(data["time"], data["short_sx"]) if level > vdd / 2), None)
    if shorts and thrown is None:
        raise PeriodError("the run was to short the pins, and SX was never shorted")
    cycle = measure_waveforms(data, vdd)[0]
    if thrown is not None and cycle.end > thrown:
        raise PeriodError(f"no whole cycle before SX was shorted at {thrown * 1e6:.3f} us")
    print_cycle(0, cycle)
    found = {"m": cycle.m, "t_off_us": cycle.t_off * 1e6, "t_ref_us": cycle.t_ref * 1e6,
             "t_x_us": cycle.t_x * 1e6, "idd_ma": abs(mean_current(data, cycle.start, cycle.end)) * 1e3}
    return found | shorted_pin_figures(data, vdd) if shorts else found


def figures(bench, data, vdd, arguments):
    if bench == "clkstop":
        return clock_stop_figures(data, vdd)
    if bench == "sim":
        return conversion_figures(data, vdd)
    cycles = measure_waveforms(data, vdd)
    for number, cycle in enumerate(cycles):
        print_cycle(number, cycle)
    if bench == "lin":
        chosen = points(data, cycles, vdd, (0, 1, 2), bench)
        return {"dev_pct": worst_deviation_pct(list(zip(arguments.cx_pf, (c.m for c in chosen))))}
    if bench == "leak":
        return leakage_figures(data, cycles, vdd, arguments.mismatch)
    if bench == "supply":
        low, high = (c.m for c in points(data, cycles, vdd, (0, 2), bench))
        return {"dm_pct": abs(high - low) * 100}
    if bench == "wake":
        if len(cycles) < 3:
            raise PeriodError(f"wake has {len(cycles)} cycles, it needs 3 or more")
        last = [c.m for c in cycles[-3:]]
        return {"t_us": first_settled(cycles, arguments.release_us * 1e-6, 0.005) * 1e6,
                "m_spread_pct": (max(last) - min(last)) * 100}
    raise PeriodError(f"no figures for bench {bench}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=["sim", "lin", "leak", "supply", "wake", "clkstop"])
    parser.add_argument("--cx-pf", type=float, nargs=3, default=[210.0, 250.0, 290.0])
    parser.add_argument("--release-us", type=float, default=0.0)
    arguments = parser.parse_args()
    arguments.mismatch = bool(os.environ.get("SIGNOFF_SEED"))
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    try:
        results = figures(arguments.bench, read_waveforms(folder / "waves.dat"), vdd, arguments)
    except PeriodError as error:
        sys.exit(f"post {arguments.bench}: {error}")
    for name, value in results.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
