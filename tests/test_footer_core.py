"""Footer bias sweep reader"""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))

import footer_core  # noqa: E402

CASE = (Path(__file__).resolve().parent / "cases" / "footer_ff_hot.log").read_text()


def test_points_from_log():
    found = footer_core.points(CASE)
    print(f"points {found}")
    assert found == [(0.94, 1540.0, 1470.0, 10.0), (0.60, 1582.0, 1470.0, 16.0), (0.48, 1750.0, 1470.0, 40.0)]


def test_table_has_every_corner_in_order():
    logs = {corner: CASE for corner in reversed(footer_core.CORNERS)}
    lines = footer_core.table(logs).splitlines()
    assert lines[0] == footer_core.TITLE
    assert len(lines) == 1 + 3 * len(footer_core.CORNERS)
    assert lines[1] == "tt,0.94,1540.00,1470.00,10.000"
    assert lines[-1] == "ff_hot,0.48,1750.00,1470.00,40.000"


def test_missing_corner_fails():
    logs = {corner: CASE for corner in footer_core.CORNERS if corner != "ss_hot"}
    with pytest.raises(footer_core.SweepError, match="ss_hot"):
        footer_core.table(logs)


@pytest.mark.parametrize("edit", [
    lambda text: text.replace("LSB 16.000 ps", "LSB 16.0 fs"),
    lambda text: text.replace("LSB 16.000", "LSB 32.000"),
    lambda text: text.replace("T_S 1582.00", "T_S 1358.00"),
    lambda text: text.replace("VBN/VDD 0.48", "VBN/VDD 0.61"),
    lambda text: text.replace("T_S 1582.00 ps, T_F 1470.00 ps, LSB 16.000", "T_S 1470.00 ps, T_F 1582.00 ps, LSB -16.000"),
    lambda text: "\n".join(line for line in text.splitlines() if "0.60" not in line and "0.48" not in line),
    lambda text: "",
])
def test_garbled_or_short_sweep_fails(edit):
    with pytest.raises(footer_core.SweepError):
        footer_core.points(edit(CASE))
