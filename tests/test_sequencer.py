"""The sequencer in Icarus: its 24-phase table, and recovery from lost and extra edges."""
import re
import subprocess
from pathlib import Path

import pytest

from hygro.periods import cycles_from_edges

ROOT = Path(__file__).parent.parent
CYCLE_US = 8 * (2.0 + 2.4 + 2.2)


def run_bench(bench, folder):
    image = folder / "bench.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(image), str(ROOT / "rtl/hygro_seq.sv"),
                    str(ROOT / "tests/rtl" / bench)], check=True)
    result = subprocess.run(["vvp", "-n", str(image)], cwd=folder, capture_output=True, text=True,
                            check=True)
    summary = re.search(r"^(\d+) passed, (\d+) failed$", result.stdout, re.MULTILINE)
    assert summary, result.stdout
    return int(summary.group(1)), int(summary.group(2)), result.stdout


def test_phase_table(tmp_path):
    passed, failed, output = run_bench("hygro_seq_table_tb.sv", tmp_path)
    assert passed > 500 and failed == 0, output


def read_edges(path):
    edges, labels, damages = [], [], []
    for line in path.read_text().splitlines():
        words = line.split()
        if words[0] == "edge":
            edges.append(float(words[1]) * 1e-9)
            labels.append((int(words[2]), int(words[3])))
        elif words[0] == "damage":
            damages.append((float(words[1]) * 1e-9, words[2]))
        else:
            raise AssertionError(f"unreadable line {line!r}")
    return edges, labels, damages


def test_recovery_from_lost_and_extra_edges(tmp_path):
    passed, failed, output = run_bench("hygro_seq_recovery_tb.sv", tmp_path)
    assert failed == 0, output
    edges, labels, damages = read_edges(tmp_path / "EDGES")
    assert [kind for _, kind in damages] == ["dropped", "pulse", "unseen", "x", "late"]
    cycles = cycles_from_edges(edges, labels)

    # Every cycle reported is whole: the oscillator's phases give M = 0.5 exactly.
    assert all(cycle.m == pytest.approx(0.5, abs=1e-9) for cycle in cycles)
    assert all(cycle.end - cycle.start == pytest.approx(CYCLE_US * 1e-6, abs=1e-9) for cycle in cycles)

    # No reported cycle holds a damage, and a whole cycle starts within an arming ramp and two
    # warm-up phases of each.
    for time, kind in damages:
        assert not any(cycle.start <= time <= cycle.end for cycle in cycles), kind
        following = [cycle.start - time for cycle in cycles if cycle.start > time]
        limit = 10e-6 if kind != "unseen" else CYCLE_US * 1e-6
        assert following and following[0] < limit, kind

    # Cycles follow each other without a gap, except where a damage voided one.
    for before, after in zip(cycles, cycles[1:]):
        assert after.start == pytest.approx(before.end, abs=1e-12) or any(
            before.end <= time <= after.start for time, _ in damages)
