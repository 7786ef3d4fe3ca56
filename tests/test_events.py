"""Event-level sweeps of the coincidence rule"""

import random

import pytest

from sawvern.decoder import Calibration, decode
from sawvern.events import Converter

# stage pairs with a 20 ps LSB, near the typical and the slow corner
RINGS = [(0.065, 0.055, 0.30), (0.100, 0.090, 0.55)]


@pytest.mark.parametrize("rest_grant", ["slow", "fast"])
@pytest.mark.parametrize("slow, fast, fire_delay", RINGS)
def test_sweep_in_1ps_steps_stays_in_its_bin(slow, fast, fire_delay, rest_grant):
    converter = Converter(slow, fast, fire_delay=fire_delay, horizon=40.0, rest_grant=rest_grant)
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


def spread_converter(rule, **skews):
    # hand-over and pulse-width spread of the ss_cold arbiter, one fixed draw
    draw = random.Random(6)
    handover = tuple(0.455 + draw.gauss(0, 0.0157) for _ in range(7))
    skew = tuple(draw.gauss(0, 0.008) for _ in range(7))
    return Converter(0.100, 0.090, fire_delay=0.55, horizon=40.0, handover=handover,
                     slow_fall_skew=skew, rule=rule, **skews)


def readings_off(converter, intervals):
    calibration = Calibration(*converter.periods)
    latency = converter.fire_latency()
    off = []
    for interval in intervals:
        counts = converter.convert(interval)
        error = (decode(counts, calibration, latency) - interval) / calibration.lsb
        if abs(error) > 0.5 + 1e-6:
            off.append((round(interval, 3), round(error, 2)))
    return off


# residues across the hand-over boundary X, about 0.8 ns at these stages
SPREAD_INTERVALS = [0.70 + 0.002 * step for step in range(200)]


def test_handover_spread_fires_early_on_the_grants_alone():
    off = readings_off(spread_converter("grant"), SPREAD_INTERVALS)
    print(f"without the slow sample: {len(off)} readings off, first {off[:2]}")
    assert off and all(error < -30 for _, error in off)


def test_slow_sample_keeps_every_reading_in_its_bin():
    off = readings_off(spread_converter("paired"), SPREAD_INTERVALS)
    assert off == [], f"readings off their bin: {off[:5]}"


# residues within a store delay of a whole slow lap, and under one LSB
STEP_INTERVALS = [0.001 * step for step in range(0, 40)] + [1.05 + 0.002 * step for step in range(180)]
# slow tap late at position 1 and early at position 3, against their store clocks
TAP_SKEWS = dict(slow_tap_skew=(0.0, 0.015, 0.0, -0.010, 0.0, 0.0, 0.0))


def test_tap_skew_fires_early_when_both_bits_are_gated():
    off = readings_off(spread_converter("gated", **TAP_SKEWS), STEP_INTERVALS)
    print(f"gated bits with tap skew: {len(off)} readings off, first {off[:2]}")
    assert off and all(error > 15 for _, error in off)


def test_tap_skew_leaves_the_paired_rule_in_its_bin():
    off = readings_off(spread_converter("paired", **TAP_SKEWS), STEP_INTERVALS)
    assert off == [], f"readings off their bin: {off[:5]}"
