"""Bench figures computed from measured cycles."""
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).parent.parent / "benches"))
from post import (cycle_step, first_settled, leakage_figures, marks_of_samples, points,
                  worst_deviation_pct)  # noqa: E402

from hygro.periods import Cycle, PeriodError  # noqa: E402


def test_worst_deviation_either_order():
    points = [(210.0, 0.1010), (250.0, 0.5000), (290.0, 0.8995)]
    assert worst_deviation_pct(points) == pytest.approx(0.10)
    assert worst_deviation_pct(points[::-1]) == pytest.approx(0.10)
    low_first = [(210.0, 0.0980), (250.0, 0.5001), (290.0, 0.9010)]
    assert worst_deviation_pct(low_first) == pytest.approx(0.20)
    assert worst_deviation_pct(low_first[::-1]) == pytest.approx(0.20)


def test_deviation_keeps_its_sign_out():
    assert worst_deviation_pct([(250.0, 0.497)]) == pytest.approx(0.3)
    assert worst_deviation_pct([(250.0, 0.503)]) == pytest.approx(0.3)


def cycle(end_us, m):
    # T_off 20 us, T_ref 24 us and T_x set by M
    return Cycle(start=(end_us - 70) * 1e-6, end=end_us * 1e-6, t_off=20e-6, t_ref=24e-6,
                 t_x=(20 + 4 * m) * 1e-6)


def test_wake_takes_the_first_settled_cycle():
    cycles = [cycle(100, 0.480), cycle(170, 0.5004), cycle(240, 0.5000)]
    assert first_settled(cycles, 5e-6, 0.005) == pytest.approx(165e-6)
    early = [cycle(100, 0.4990), cycle(170, 0.520), cycle(240, 0.5000)]
    assert first_settled(early, 5e-6, 0.005) == pytest.approx(95e-6)


def test_wake_without_a_settled_cycle_fails():
    with pytest.raises(PeriodError):
        first_settled([cycle(100, 0.40), cycle(170, 0.45), cycle(240, 0.5)], 5e-6, 0.005)


def test_wake_with_one_cycle_fails():
    with pytest.raises(PeriodError):
        first_settled([cycle(100, 0.5)], 5e-6, 0.005)


def stepped(cycles, changes):
    """Waveforms with step0..step2, each step high from its change time to the next."""
    times = sorted({0.0, *changes, *(t for c in cycles for t in (c.start, c.end - c.t_x, c.end)),
                    cycles[-1].end + 1e-6})
    data = {"time": times}
    for step in range(3):
        begin = changes[step]
        end = changes[step + 1] if step + 1 < len(changes) else float("inf")
        data[f"step{step}"] = [1.8 if begin <= t < end else 0.0 for t in times]
    return data


def test_points_follow_the_step_signals_past_a_dropped_cycle():
    cycles = [cycle(100, 0.10), cycle(170, 0.50), cycle(310, 0.90), cycle(380, 0.91)]
    changes = [0.0, 102e-6, 240e-6 + 2e-6]
    data = stepped(cycles, changes)
    assert [cycle_step(data, c, 1.8) for c in cycles] == [0, 1, 2, 2]
    chosen = points(data, cycles, 1.8, (0, 1, 2), "lin")
    assert [c.m for c in chosen] == pytest.approx([0.10, 0.50, 0.90])
    # The cycle of step 1 was lost: nothing may stand in for it.
    with pytest.raises(PeriodError, match="step 1 has no whole cycle"):
        points(data, [cycles[0], cycles[2], cycles[3]], 1.8, (0, 1, 2), "lin")


def test_leakage_of_a_mismatch_sample_takes_two_cycles():
    cycles = [cycle(100, 0.5010), cycle(170, 0.5040), cycle(240, 0.5100)]
    data = stepped(cycles, [0.0, 102e-6, 172e-6])
    nominal = leakage_figures(data, cycles, 1.8, mismatch=False)
    assert nominal["err_500k_pf"] == pytest.approx(0.30)
    assert nominal["err_200k_pf"] == pytest.approx(0.90)
    assert leakage_figures(data, cycles[:2], 1.8, mismatch=True) == pytest.approx({"err_500k_pf": 0.30})
    # a nominal run that stopped early has no 200 kOhm cycle, and fails
    with pytest.raises(PeriodError, match="step 2 has no whole cycle"):
        leakage_figures(data, cycles[:2], 1.8, mismatch=False)


def test_a_step_change_inside_the_sensor_phases_voids_the_cycle():
    cycles = [cycle(100, 0.10), cycle(170, 0.50)]
    data = stepped(cycles, [0.0, 160e-6, 400e-6])
    assert cycle_step(data, cycles[1], 1.8) is None
    assert cycle_step(data, cycles[0], 1.8) == 0


def test_waveforms_without_steps_fail():
    with pytest.raises(PeriodError, match="no step signals"):
        cycle_step({"time": [0.0, 1.0]}, cycle(100, 0.5), 1.8)


def test_marks_take_the_one_signal_that_is_high():
    data = {"time": [0.0, 1.0, 2.0], "mark0": [1.8, 0.0, 0.0], "mark1": [0.0, 1.8, 1.8],
            "mark2": [0.0, 0.0, 1.8]}
    # two marks high at once is no mark at all
    assert marks_of_samples(data, 1.8, "mark") == [0, 1, None]
    with pytest.raises(PeriodError):
        marks_of_samples({"time": [0.0]}, 1.8, "mark")
