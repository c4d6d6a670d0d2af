"""Runs the directed trim_sar testbench in Icarus Verilog."""

import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def test_trim_sar_directed(tmp_path):
    binary = tmp_path / "trim_sar_tb"
    subprocess.run(["iverilog", "-g2012", "-Wall", "-o", str(binary),
                    str(ROOT / "rtl" / "trim_sar.sv"), str(ROOT / "tests" / "cases" / "trim_sar_tb.sv")],
                   check=True)
    result = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True, timeout=300)
    summary = re.search(r"^trim_sar_tb: (\d+) failures$", result.stdout, re.MULTILINE)
    assert summary, result.stdout[-2000:]
    assert summary.group(1) == "0", result.stdout[-4000:]
