"""Decision offset log reader and spread"""

import csv
import math
import statistics
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))

from decision_offset import parse, report  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
HAND_LOG = CASES / "decision_offset_tt_seed1.log"
FLIPS = {0: -0.6, 1: 2.5, 2: 1.0, 3: -1.25, 4: 3.1, 5: 4.0, 6: -2.2}


def test_hand_log():
    print("offset: hand-written tt log")
    flips, reason = parse(HAND_LOG.read_text())
    assert reason == ""
    assert sorted(flips) == list(range(7))
    for node, value in FLIPS.items():
        assert flips[node] == pytest.approx(value, abs=1e-9)


def test_line_order_does_not_matter():
    print("offset: FLIP lines reversed")
    lines = HAND_LOG.read_text().splitlines()
    flips = [line for line in lines if line.startswith("FLIP ")]
    others = [line for line in lines if not line.startswith("FLIP ")]
    found, _ = parse("\n".join(others[:-1] + flips[::-1] + others[-1:]))
    assert found == pytest.approx(FLIPS)


@pytest.mark.parametrize("old, new, words", [
    ("offset: PASS", "offset: FAIL 1 errors", "failure"),
    ("offset: PASS", "", "no verdict"),
    ("FLIP 4 3.1e-12 2.85e-12 3.35e-12", "", "positions"),
    ("FLIP 4 3.1e-12 2.85e-12 3.35e-12", "FLIP 4 nan 2.85e-12 3.35e-12", "positions"),
    ("FLIP 4 3.1e-12 2.85e-12 3.35e-12", "FLIP 4 3.1e-12 3.35e-12 2.85e-12", "position 4"),
    ("FLIP 4 3.1e-12 2.85e-12 3.35e-12", "FLIP 4 3.1e-12 1.85e-12 4.35e-12", "position 4"),
])
def test_broken_log_fails(old, new, words):
    print(f"offset: '{old}' replaced by '{new}'")
    text = HAND_LOG.read_text()
    assert old in text
    flips, reason = parse(text.replace(old, new))
    assert flips is None
    assert words in reason


def test_empty_log_fails():
    print("offset: empty log")
    flips, reason = parse("")
    assert flips is None and reason


def spread_samples():
    """Two seeds 2 ps apart, each with the same pattern about its own mean."""
    pattern = [-1.0, 1.0, -1.0, 1.0, -1.0, 1.0, 0.0]
    return {2: {k: 3.0 + pattern[k] for k in range(7)}, 1: {k: 1.0 + pattern[k] for k in range(7)}}


def test_report_spread(tmp_path):
    print("offset: spread of two seeds")
    figures = report("tt", spread_samples(), tmp_path)

    # check the hand-worked figures
    assert figures["mean"] == pytest.approx(2.0, abs=1e-12)
    assert figures["sigma"] == pytest.approx(math.sqrt(26 / 13), abs=1e-12)
    assert figures["within"] == pytest.approx(1.0, abs=1e-12)


def test_report_table(tmp_path):
    print("offset: table written in seed and position order")
    report("tt", spread_samples(), tmp_path)
    with (tmp_path / "decision_offset_tt.csv").open() as stream:
        rows = list(csv.reader(stream))
    assert rows[0] == ["seed"] + [f"flip_ps_{k}" for k in range(7)]
    assert rows[1] == ["1", "0.000", "2.000", "0.000", "2.000", "0.000", "2.000", "1.000"]
    assert rows[2] == ["2", "2.000", "4.000", "2.000", "4.000", "2.000", "4.000", "3.000"]


def test_report_needs_two_seeds(tmp_path):
    print("offset: one seed only")
    with pytest.raises(statistics.StatisticsError):
        report("tt", {1: dict(FLIPS)}, tmp_path)


def test_report_needs_every_position(tmp_path):
    print("offset: position 6 missing from one seed")
    samples = spread_samples()
    del samples[1][6]
    with pytest.raises(KeyError):
        report("tt", samples, tmp_path)
