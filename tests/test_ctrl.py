import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).parent.parent


def run_bench(tmp_path):
    if shutil.which("iverilog") is None:
        pytest.fail("iverilog is not installed")
    binary = tmp_path / "ctrl.vvp"
    subprocess.run(
        ["iverilog", "-g2012", "-o", str(binary),
         str(ROOT / "rtl/cistherm_ctrl.sv"), str(ROOT / "tests/cases/ctrl_handshake_tb.sv")],
        check=True)
    return subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True,
                          check=True).stdout


def test_handshake_with_start_held_high(tmp_path):
    output = run_bench(tmp_path)
    found = re.findall(r"^failures = (\d+)$", output, re.MULTILINE)
    assert found, output
    assert int(found[-1]) == 0, output
