"""Runs the controller's Icarus bench of sequences."""

import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def test_controller_sequences(tmp_path):
    image = tmp_path / "ctrl_tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(image), str(ROOT / "rtl/rodqf_ctrl.sv"),
                    str(ROOT / "tests/rtl/rodqf_ctrl_tb.sv")], check=True)
    run = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, timeout=300)
    print(run.stdout)
    summary = re.search(r"^(\d+) passed, (\d+) failed$", run.stdout, re.MULTILINE)
    assert summary, "the bench printed no summary"
    passed, failed = int(summary.group(1)), int(summary.group(2))
    assert failed == 0, run.stdout
    assert passed >= 35
