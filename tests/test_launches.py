"""Launch edge reading tests"""

import numpy as np
import pytest

from sawvern.launches import read_launches, stop_rises
from sawvern.waveforms import WaveformError

VDD = 1.8
ON_TIME = 760.0


def ramp_wave(times, steps):
    """A level that ramps to each (time, value) over 100 ps, from 0."""
    wave = np.zeros_like(times)
    level = 0.0
    for time, value in steps:
        wave = np.where(times >= time + 100, value, np.where(times > time, level + (value - level) * (times - time) / 100, wave))
        level = value
    return wave


TIMES = np.arange(0.0, 9000.0, 1.0)
STOP = ramp_wave(TIMES, [(950, VDD), (3450, 0), (5950, VDD), (8450, 0)])


def test_stop_edges_at_half_supply():
    assert stop_rises(TIMES, STOP, VDD) == [pytest.approx(1000), pytest.approx(6000)]


def test_one_launch_on_the_first_edge():
    launch = ramp_wave(TIMES, [(1000 + ON_TIME + 5 - 50, VDD)])
    found = read_launches(TIMES, launch, STOP, VDD, ON_TIME)
    assert found.crossings == (1, 1, 1)
    assert found.edges == 1
    assert found.rises == [(pytest.approx(1000), pytest.approx(5.0))]
    assert found.first_edge_taken([1000.0, 6000.0])


def test_a_rejected_edge_times_the_launch_from_the_next():
    launch = ramp_wave(TIMES, [(6000 + ON_TIME - 50 - 2, VDD)])
    found = read_launches(TIMES, launch, STOP, VDD, ON_TIME)
    assert found.rises == [(pytest.approx(6000), pytest.approx(-2.0))]
    assert not found.first_edge_taken([1000.0, 6000.0])


def test_a_cut_and_repeated_launch_counts_three_edges():
    launch = ramp_wave(TIMES, [(1000 + ON_TIME + 400, VDD), (2500, 0), (6000 + ON_TIME - 50, VDD)])
    found = read_launches(TIMES, launch, STOP, VDD, ON_TIME)
    assert found.edges == 3
    assert [late for _, late in found.rises] == [pytest.approx(450.0), pytest.approx(0.0)]


def test_a_runt_before_the_launch_counts():
    launch = ramp_wave(TIMES, [(1500, 0.3 * VDD), (1700, 0), (6000 + ON_TIME - 50, VDD)])
    found = read_launches(TIMES, launch, STOP, VDD, ON_TIME)
    assert found.crossings == (3, 1, 1)
    assert found.edges == 3


def test_no_launch_gives_no_edges():
    found = read_launches(TIMES, np.zeros_like(TIMES), STOP, VDD, ON_TIME)
    assert found.edges == 0
    assert not found.first_edge_taken([1000.0, 6000.0])


def test_missing_or_garbled_inputs_fail():
    with pytest.raises(WaveformError):
        read_launches(TIMES, np.zeros_like(TIMES), np.zeros_like(TIMES), VDD, ON_TIME)
    with pytest.raises(WaveformError):
        read_launches(TIMES, np.zeros(10), STOP, VDD, ON_TIME)
    early = ramp_wave(TIMES, [(500, VDD)])
    with pytest.raises(WaveformError):
        read_launches(TIMES, early, STOP, VDD, ON_TIME)
