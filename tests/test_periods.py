"""Period measurement on synthetic edge trains of known periods."""
import subprocess
import sys
from pathlib import Path

import pytest

from hygro.periods import PeriodError, capacitor_runs, crossings, cycles_from_edges, measure

CASES = Path(__file__).parent / "cases"
VDD = 1.8


def test_one_cycle_known_answer():
    (cycle,) = measure(CASES / "train_one_cycle.dat", VDD)
    assert cycle.t_off == pytest.approx(21.0e-6, abs=1e-12)
    assert cycle.t_ref == pytest.approx(25.0e-6, abs=1e-12)
    assert cycle.t_x == pytest.approx(21.8e-6, abs=1e-12)
    assert cycle.m == pytest.approx(0.2, abs=1e-6)


def test_arming_ramp_is_not_a_cycle():
    (cycle,) = measure(CASES / "train_one_cycle.dat", VDD)
    assert cycle.start == pytest.approx(6.2e-6, abs=1e-12)


def test_two_cycles_in_order():
    first, second = measure(CASES / "train_two_cycles.dat", VDD)
    assert first.m == pytest.approx(0.2, abs=1e-6)
    assert second.m == pytest.approx((1.02 * 21.8 - 21.0) / 4.0, abs=1e-6)
    assert second.start == pytest.approx(first.end)


def test_crossings_both_ways_interpolated():
    times = [0.0, 1.0, 2.0, 3.0]
    values = [0.0, 1.8, 1.8, 0.0]
    assert crossings(times, values, 0.9) == pytest.approx([0.5, 2.5])


def test_a_shifted_label_breaks_the_cycle():
    edges = [float(k) for k in range(26)]
    labels = [(2, 7)] + [(c, p) for c in range(3) for p in range(8)] + [(0, 0)]
    assert len(cycles_from_edges(edges, labels)) == 1
    labels[5], labels[6] = labels[6], labels[5]
    assert cycles_from_edges(edges, labels) == []


def test_capacitor_runs_survive_a_broken_capacitor():
    labels = ([(2, 7)] + [(0, p) for p in range(8)] + [(1, p) for p in range(8)]
              + [(1, 7), (2, 2), (2, 3), (2, 5), (2, 7)] + [(0, p) for p in range(2, 8)] + [(1, 0)])
    edges = [float(k) for k in range(len(labels))]
    runs = capacitor_runs(edges, labels)
    assert [(c, start, length) for c, start, length in runs] == [(0, 0.0, 8.0), (1, 8.0, 8.0)]
    assert cycles_from_edges(edges, labels) == []


def test_missing_file_fails():
    with pytest.raises(PeriodError, match="no such waveform file"):
        measure(CASES / "absent.dat", VDD)


def test_missing_label_columns_fail():
    with pytest.raises(PeriodError, match="no column sel1"):
        measure(CASES / "train_no_labels.dat", VDD)


def test_garbled_line_fails():
    with pytest.raises(PeriodError, match="train_garbled.dat:3"):
        measure(CASES / "train_garbled.dat", VDD)


def test_truncated_train_has_no_cycle(tmp_path):
    lines = (CASES / "train_one_cycle.dat").read_text().splitlines()
    short = tmp_path / "short.dat"
    short.write_text("\n".join(lines[:60]) + "\n")
    with pytest.raises(PeriodError, match="no complete cycle"):
        measure(short, VDD)


def test_command_line_fails_on_garbled_input():
    result = subprocess.run([sys.executable, "-m", "hygro.periods", str(CASES / "train_garbled.dat"),
                             "--vdd", "1.8"], capture_output=True, text=True,
                            cwd=Path(__file__).parent.parent)
    assert result.returncode != 0
    assert "train_garbled.dat:3" in result.stderr


def test_a_cycle_counts_only_when_the_next_one_starts():
    edges = [float(k) for k in range(26)]
    whole = [(3, 7)] + [(c, p) for c in range(3) for p in range(8)]
    assert len(cycles_from_edges(edges, whole + [(0, 0)])) == 1
    assert cycles_from_edges(edges, whole + [(3, 7)]) == []
    assert cycles_from_edges(edges[:25], whole) == []
