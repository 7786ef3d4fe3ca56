"""The D1 summary of the model's lead sweeps"""

import sys
from pathlib import Path

import pytest

from model.blocks import Sweep
from model.timing import NODES, LeadShift, StageDelays

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
from model_shifts import line, summary  # noqa: E402

LEADS = (-0.3, -0.1, 0.1, 0.3, 0.9)


def sweep(fast_rise, slow_fall=(0.0,) * 5, leads=LEADS):
    flat = (0.0,) * len(leads)
    alone = StageDelays((0.14,) * NODES, (0.13,) * NODES)
    step = StageDelays((-0.001,) * NODES, (0.0,) * NODES)
    fast = StageDelays((0.13,) * NODES, (0.12,) * NODES)
    return Sweep(9, alone, step, fast, LeadShift(leads, flat, tuple(slow_fall)),
                 LeadShift(leads, tuple(fast_rise), flat), (0.0,) * 14, (0.0,) * 14, 0.3,
                 {"slow": 0.8, "fast": 0.8}, (-0.35, 0.95), [])


def test_peak_and_its_lead():
    figures = summary(sweep((0.0, 0.0002, 0.00145, 0.0006, 0.0)))
    assert figures["fast_rise"] == pytest.approx((1.45, 0.1))
    # the slow ring alone, then each rise 1 ps faster at far leads
    assert figures["slow_alone_ns"] == pytest.approx(1.89)
    assert figures["slow_far_ns"] == pytest.approx(1.883)
    assert figures["fast_far_ns"] == pytest.approx(1.75)
    assert figures["span"] == (-0.35, 0.95)


@pytest.mark.parametrize("values, lead", [((0.0009, 0.0, 0.0, 0.0, 0.0004), -0.3),
                                          ((0.0004, 0.0, 0.0, 0.0, 0.0009), 0.9)])
def test_the_larger_peak_wins_in_either_order(values, lead):
    assert summary(sweep((0.0,) * 5, slow_fall=values))["slow_fall"] == pytest.approx((0.9, lead))


def test_line_gives_ps_and_ns():
    text = line("tt", 9, summary(sweep((0.0, 0.0002, 0.00145, 0.0006, 0.0))))
    assert "| tt | 9 |" in text and "+1.45 at +100" in text and "-350 to +950" in text
    assert "1.88300" in text


def test_garbled_shift_fails():
    with pytest.raises(ValueError):
        summary(sweep((0.0, float("nan"), 0.0, 0.0, 0.0)))
    with pytest.raises(ValueError):
        summary(sweep((), leads=()))
