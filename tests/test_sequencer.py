"""The sequencer's 24-phase table, in Icarus."""
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).parent.parent


def test_phase_table(tmp_path):
    image = tmp_path / "table_tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(image), "rtl/hygro_seq.sv",
                    "tests/rtl/hygro_seq_table_tb.sv"], cwd=ROOT, check=True)
    result = subprocess.run(["vvp", "-n", str(image)], cwd=ROOT, capture_output=True, text=True,
                            check=True)
    summary = re.search(r"^(\d+) passed, (\d+) failed$", result.stdout, re.MULTILINE)
    assert summary, result.stdout
    assert int(summary.group(1)) > 500 and summary.group(2) == "0", result.stdout
