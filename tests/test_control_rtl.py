"""Control sequence reference in Icarus"""

import shutil
import subprocess

import pytest


def test_control_reference_bench(tmp_path):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not installed")
    binary = tmp_path / "control_tb"
    subprocess.run(["iverilog", "-g2012", "-o", str(binary), "rtl/control.sv", "rtl/control_tb.sv"],
                   check=True)
    result = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True, check=True)
    print(result.stdout)
    lines = [line for line in result.stdout.splitlines() if line.startswith("control_tb:")]
    assert lines, "the bench printed nothing"
    assert lines[-1] == "control_tb: PASS"
