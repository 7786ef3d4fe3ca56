"""Gain calibration over whole relative laps"""

import pytest

from sawvern.decoder import Calibration, DecodeError
from sawvern.spice import SimulationError
from sawvern.top import calibration_laps, periods_from_times


def test_laps_span_two_relative_laps():
    # a relative lap of 2.0 * 1.8 / 0.2 = 18 ns
    laps = calibration_laps(Calibration(2.0, 1.8), beats=2)
    assert laps == {"slow": 18, "fast": 20}


def test_periods_from_known_times():
    laps = {"slow": 18, "fast": 20}
    values = {"slow_a": 1e-9, "slow_b": 1e-9 + 18 * 2.01e-9, "fast_a": 0.9e-9, "fast_b": 0.9e-9 + 20 * 1.79e-9}
    calibration = periods_from_times(values, laps)
    assert calibration.slow_period == pytest.approx(2.01, abs=1e-9)
    assert calibration.fast_period == pytest.approx(1.79, abs=1e-9)
    assert calibration.lsb == pytest.approx(0.22 / 7, abs=1e-9)


def test_swapped_rings_fail():
    laps = {"slow": 20, "fast": 18}
    values = {"slow_a": 0.0, "slow_b": 20 * 1.8e-9, "fast_a": 0.0, "fast_b": 18 * 2.0e-9}
    with pytest.raises(DecodeError):
        periods_from_times(values, laps)


def test_reversed_rises_fail():
    laps = {"slow": 18, "fast": 20}
    values = {"slow_a": 37e-9, "slow_b": 1e-9, "fast_a": 0.9e-9, "fast_b": 36.7e-9}
    with pytest.raises(DecodeError):
        periods_from_times(values, laps)


@pytest.mark.parametrize("values", [{"slow_a": 1e-9, "fast_a": 1e-9, "fast_b": 37e-9},
                                    {"slow_a": 1e-9, "slow_b": "nan", "fast_a": 1e-9, "fast_b": 37e-9}])
def test_missing_or_garbled_times_fail(values):
    with pytest.raises(SimulationError):
        periods_from_times(values, {"slow": 18, "fast": 20})


def test_equal_periods_fail():
    with pytest.raises(DecodeError):
        calibration_laps(Calibration(1.8, 1.8))
