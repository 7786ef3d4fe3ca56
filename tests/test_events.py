"""Event-level sweeps of the coincidence rule"""

import pytest

from sawvern.decoder import Calibration, decode
from sawvern.events import Converter

# stage pairs with a 20 ps LSB, near the typical and the slow corner
RINGS = [(0.065, 0.055, 0.30), (0.100, 0.090, 0.55)]


@pytest.mark.parametrize("slow, fast, fire_delay", RINGS)
def test_sweep_in_1ps_steps_stays_in_its_bin(slow, fast, fire_delay):
    converter = Converter(slow, fast, fire_delay=fire_delay, horizon=40.0)
    calibration = Calibration(*converter.periods)
    latency = converter.fire_latency()
    worst = 0.0
    for step in range(0, 5000):
        interval = step * 0.001
        counts = converter.convert(interval)
        assert counts is not None, f"no coincidence at {interval:.3f} ns"
        error = (decode(counts, calibration, latency) - interval) / calibration.lsb
        worst = max(worst, abs(error))
        assert abs(error) <= 0.5 + 1e-6, f"{interval:.3f} ns reads {error:+.3f} LSB off ({counts})"
    print(f"stages {slow * 1e3:.0f}/{fast * 1e3:.0f} ps: worst error {worst:.3f} LSB over 0 to 5 ns")


def test_first_comparison_is_blanked():
    # fast ahead from the first comparison: no early coincidence, caught a relative lap later
    converter = Converter(0.065, 0.055, fire_delay=0.3)
    counts = converter.convert(0.005)
    assert counts is not None
    assert counts.fast_rise >= 6


def test_fire_comes_at_the_residue():
    # n comparisons of 20 ps catch up n LSB, in the node order 1, 3, 5, 0, 2, 4, 6
    converter = Converter(0.065, 0.055, fire_delay=0.3)
    assert converter.convert(0.09).position == 2
    assert converter.convert(0.11).position == 4
    assert converter.convert(0.13).position == 6


def test_unresolved_tie_costs_one_code_at_most():
    # every decision within 3 ps of a tie reads as slow-first at its single store
    converter = Converter(0.100, 0.090, fire_delay=0.55, unresolved=0.003, horizon=40.0)
    calibration = Calibration(*converter.periods)
    latency = converter.fire_latency()
    worst = 0.0
    for step in range(0, 600):
        interval = 3.0 + step * 0.0001
        counts = converter.convert(interval)
        assert counts is not None, f"coincidence lost at {interval:.4f} ns"
        error = (decode(counts, calibration, latency) - interval) / calibration.lsb
        worst = max(worst, abs(error))
        assert abs(error) <= 1.5 + 1e-6, f"{interval:.4f} ns reads {error:+.3f} LSB off"
    print(f"worst error through ties: {worst:.3f} LSB")
