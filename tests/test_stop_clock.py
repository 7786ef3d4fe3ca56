"""STOP clock drive tests"""

import numpy as np
import pytest

from sawvern.top import CLOCK_PERIOD, clock_pwl, pwl_steps
from sawvern.waveforms import edges


def points(pwl):
    values = [float(word.rstrip("n")) for word in pwl.split()]
    return np.array(values[0::2]), np.array(values[1::2])


def test_rises_on_clock_edges_until_the_end():
    times, levels = points(clock_pwl(13.0, 1.8))
    found = edges(times, levels, 0.9)
    assert [t for t, level in found if level == 1] == [pytest.approx(2.5), pytest.approx(7.5), pytest.approx(12.5)]
    assert [t for t, level in found if level == 0] == [pytest.approx(5.0), pytest.approx(10.0), pytest.approx(15.0)]
    assert found[-1][0] >= 13.0 - CLOCK_PERIOD / 2


def test_starts_low_at_the_supply_given():
    times, levels = points(clock_pwl(6.0, 1.71))
    assert levels[0] == 0.0
    assert levels.max() == pytest.approx(1.71)


def test_edges_a_hundredth_of_a_picosecond_apart_stay_apart():
    # the order_convert bench bisects START to 0.01 ps; a coarser time format made such decks equal
    early, late = (points(pwl_steps([7.4], 1.8)), points(pwl_steps([7.4 + 1e-5], 1.8)))
    found_early = edges(*early, 0.9)[0][0]
    found_late = edges(*late, 0.9)[0][0]
    assert found_late - found_early == pytest.approx(1e-5, abs=1e-7)
    assert found_early == pytest.approx(7.4, abs=1e-7)
