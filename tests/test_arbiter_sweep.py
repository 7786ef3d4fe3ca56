"""Arbiter sweep log reader"""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))

from arbiter_sweep import fields, parse_sweep, thresholds  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
HAND_LOG = CASES / "arbiter_sweep_tt.log"
SUPPLY = 1.8


def hand_log(old="", new=""):
    text = HAND_LOG.read_text()
    assert old in text
    return text.replace(old, new, 1) if old else text


def point_line(text, lead):
    return next(line for line in text.splitlines() if line.startswith(f"POINT lead={lead} "))


def test_fields():
    print("sweep: key=value fields")
    assert fields("POINT lead=-2.5e-12 tpa=1.0e-9 tgb=-1 deca=1.8") == {
        "lead": -2.5e-12, "tpa": 1.0e-9, "tgb": -1.0, "deca": 1.8}
    assert fields("HANDOVER from_b lead=+3E-12") == {"lead": 3e-12}


def test_garbled_field_is_dropped():
    print("sweep: garbled value")
    assert "tpa" not in fields("POINT lead=1e-12 tpa=nan tpb=2e-9")


def test_thresholds():
    print("sweep: thresholds in ps")
    problems = []
    found = thresholds(hand_log(), problems)
    assert found == pytest.approx({"arbiter": 1.5, "registered_bq": -2.5, "registered_gq": -3.0})
    assert problems == []


@pytest.mark.parametrize("old, new, words", [
    ("ARB lead=0 decb=1.79", "ARB lead=0 decb=-1", "ARB"),
    ("ARB lead=0 decb=1.79", "ARB lead=0", "ARB"),
    ("REG gq lead=7.5e-12 stored=0.0", "REG gq lead=7.5e-12 stored=-1", "REG"),
])
def test_failed_bisection_step(old, new, words):
    print(f"sweep: '{new}' in the bisection")
    problems = []
    thresholds(hand_log(old, new), problems)
    assert len(problems) == 1 and words in problems[0]


def test_hand_sweep():
    print("sweep: hand-written tt log")
    result = parse_sweep(hand_log(), SUPPLY)
    assert result["problems"] == []
    assert result["skew_ps"] == pytest.approx(4.0)
    assert result["fast_stage_ps"] == pytest.approx(67.0)
    assert result["handover_back_ps"] == pytest.approx(44.0)

    # check the nearest two points set the node shift
    assert result["node_shift_ps"] == pytest.approx(0.4, abs=1e-9)

    # check every point, with A and B first and winning
    expected = [
        (2.0, 2.3, "A", 90.0, 268.0, 350.0, 0, 0, 37.0),
        (1.0, 1.5, "B", 120.0, 268.0, 350.0, 1, 1, None),
        (-100.0, -100.0, "B", 60.0, 268.0, 350.0, 1, 1, None),
        (100.0, 100.4, "A", 50.0, 268.0, 350.0, 0, 0, 41.0),
    ]
    assert len(result["points"]) == len(expected)
    for point, row in zip(result["points"], expected):
        lead, node_lead, winner, resolution, clock, store, bit_b, bit_g, handover = row
        assert point["lead_ps"] == pytest.approx(lead, abs=1e-9)
        assert point["node_lead_ps"] == pytest.approx(node_lead, abs=1e-6)
        assert point["winner"] == winner
        assert point["resolution_ps"] == pytest.approx(resolution, abs=1e-6)
        assert point["edge_ps"] == pytest.approx(42.0)
        assert point["clock_node_after_b_ps"] == pytest.approx(clock, abs=1e-6)
        assert point["store_clock_after_b_ps"] == pytest.approx(store, abs=1e-6)
        assert (point["registered_b"], point["registered_g"]) == (bit_b, bit_g)
        if handover is None:
            assert point["handover_ps"] is None
        else:
            assert point["handover_ps"] == pytest.approx(handover, abs=1e-6)


@pytest.mark.parametrize("name, value, sign", [("registered_gq", "-4.5e-12", "-6.00"),
                                               ("registered_bq", "7e-12", "+5.50")])
def test_registered_flip_off_the_threshold(name, value, sign):
    print(f"sweep: {name} at {value} s against 1.5 ps")
    text = hand_log()
    line = next(line for line in text.splitlines() if line.startswith(f"THRESHOLD {name}="))
    problems = parse_sweep(text.replace(line, f"THRESHOLD {name}={value}"), SUPPLY)["problems"]
    assert problems == [f"{name} flips {sign} ps from the threshold"]


def broken_point(lead, old, new):
    text = hand_log()
    line = point_line(text, lead)
    assert old in line
    return text.replace(line, line.replace(old, new))


@pytest.mark.parametrize("lead, old, new, words", [
    ("2e-12", "tpc=1.2703e-09", "tpc=-1", "measure tpc failed"),
    ("1e-12", "rqg=1.8", "rqg=-1", "measure rqg failed"),
    ("2e-12", "tga=1.09e-09", "tga=-1", "grant edge not found"),
    ("1e-12", "tgb=1.12e-09", "tgb=-1", "grant edge not found"),
    ("2e-12", "decb=0.0", "decb=1.8", "no single grant"),
    ("1e-12", "decb=1.8", "decb=0.0", "no single grant"),
    ("2e-12", "maxb=0.05", "maxb=0.5", "losing grant reached 0.50 V"),
    ("1e-12", "maxa=0.1", "maxa=0.4", "losing grant reached 0.40 V"),
    ("1e-10", "hand_b=1.8", "hand_b=0.0", "grant not with B"),
    ("-1e-10", "idle_a=0.0", "idle_a=1.8", "grant left high"),
    ("1e-10", "thand=2.541e-09", "thand=-1", "no hand-over to B"),
])
def test_broken_point(lead, old, new, words):
    print(f"sweep: point {lead} with {new}")
    problems = parse_sweep(broken_point(lead, old, new), SUPPLY)["problems"]
    assert len(problems) == 1 and words in problems[0]


def test_garbled_point_raises():
    print("sweep: point with a garbled tpa")
    with pytest.raises(KeyError):
        parse_sweep(broken_point("2e-12", "tpa=1e-09", "tpa=x"), SUPPLY)


@pytest.mark.parametrize("old, new, words", [
    ("THRESHOLD arbiter=1.5e-12", "", "threshold arbiter missing"),
    ("THRESHOLD registered_gq=-3e-12", "THRESHOLD registered_gq=nan", "threshold registered_gq missing"),
    ("SKEW chain=4e-12", "SKEW chain=-1", "chain skew"),
    ("SKEW chain=", "skew chain=", "chain skew"),
    ("HANDOVER from_b", "HANDOVER_B", "hand-over from B missing"),
    ("decb=1.8 tfall_b=2.5e-09", "decb=0.1 tfall_b=2.5e-09", "from B to A"),
    ("thand=2.544e-09", "thand=-1", "from B to A"),
])
def test_broken_log(old, new, words):
    print(f"sweep: '{old}' replaced by '{new}'")
    result = parse_sweep(hand_log(old, new), SUPPLY)
    assert any(words in problem for problem in result["problems"]), result["problems"]


def test_no_point_near_the_threshold():
    print("sweep: arbiter threshold 10 ps away from every point")
    result = parse_sweep(hand_log("THRESHOLD arbiter=1.5e-12", "THRESHOLD arbiter=1.15e-11"), SUPPLY)
    assert result["node_shift_ps"] is None
    assert any("within 1 ps" in problem for problem in result["problems"])


def test_empty_log():
    print("sweep: empty log")
    result = parse_sweep("", SUPPLY)
    assert result["points"] == []
    assert len(result["problems"]) >= 5
    assert result["skew_ps"] is None and result["handover_back_ps"] is None
