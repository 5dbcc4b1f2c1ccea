"""Bench figures computed from measured cycles."""
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).parent.parent / "benches"))
from post import first_settled, worst_deviation_pct  # noqa: E402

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
