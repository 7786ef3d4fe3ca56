"""Trim string tap positions"""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

import trim_string  # noqa: E402


def netlist(gaps):
    """A trim_dac string: nine units over tap 0, the gaps between taps, nine units under tap 31."""
    lines = [".subckt trim_dac_unit8 A B VSS", ".ends trim_dac_unit8", ".subckt trim_dac VBN VDD VSS",
             "xtop VDD top0 VSS trim_dac_unit8 ; eight units",
             "xt top0 tap0 VSS sky130_fd_pr__res_high_po w=1.41 l=1"]
    node = "tap0"
    for code, gap in enumerate(gaps):
        for unit in range(gap):
            after = f"tap{code + 1}" if unit == gap - 1 else f"tap{code}_{unit}"
            lines.append(f"xr{code}_{unit} {node} {after} VSS sky130_fd_pr__res_high_po w=1.41 l=1")
            node = after
    lines.append(f"xb {node} b0 VSS trim_dac_unit8")
    lines.append("xb1 b0 VSS VSS sky130_fd_pr__res_high_po w=1.41 l=1")
    lines.append(".ends trim_dac")
    return "\n".join(lines)


def test_positions_from_a_known_string():
    # 9 units over tap 0, gaps of 1 and 2 alternating, 9 units under tap 31
    gaps = [1 + code % 2 for code in range(31)]
    positions, total = trim_string.tap_positions(trim_string.string_elements(netlist(gaps)))
    print(f"taps {positions}, {total} units")
    assert total == 9 + sum(gaps) + 9
    assert positions[31] == 9
    assert positions[0] == 9 + sum(gaps)
    assert positions[1] - positions[2] == 2 and positions[0] - positions[1] == 1


def test_committed_string_matches_its_table():
    positions, total = trim_string.tap_positions(
        trim_string.string_elements((ROOT / "circuits" / "trim_dac.spice").read_text()))
    assert total == 320
    assert positions == trim_string.table_positions(ROOT / "doc" / "tables" / "dac_taps.csv")


def test_broken_string_fails():
    text = netlist([1] * 31).replace("xr5_0 tap5 tap6", "xr5_0 tap5 gap")
    with pytest.raises(trim_string.StringError):
        trim_string.tap_positions(trim_string.string_elements(text))


def test_missing_tap_fails():
    text = netlist([1] * 31).replace("tap17", "tapx")
    with pytest.raises(trim_string.StringError):
        trim_string.tap_positions(trim_string.string_elements(text))


def test_empty_netlist_fails():
    with pytest.raises(trim_string.StringError):
        trim_string.string_elements(".subckt trim_dac VBN VDD VSS\n.ends\n")
