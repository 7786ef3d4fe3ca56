"""Interval decoder tests"""

import pytest

from model.linearity import dnl, inl, transfer
from sawvern.decoder import (Calibration, Counts, DecodeError, code_across, coded_reading, decode, lap_count,
                             latency_window, ring_laps, tap_index)
from sawvern.events import Converter

# ideal rings of the design-review known-answer test: 65 and 55 ps stages
SLOW_STAGE = 0.065
FAST_STAGE = 0.055
FIRE_DELAY = 0.3


@pytest.fixture(scope="module")
def ideal():
    converter = Converter(SLOW_STAGE, FAST_STAGE, fire_delay=FIRE_DELAY)
    slow_period, fast_period = converter.periods
    return converter, Calibration(slow_period, fast_period), converter.fire_latency()


def test_tap_index_follows_comparison_order():
    # nodes rise in the order 1, 3, 5, 0, 2, 4, 6; j counts from node 0
    assert [tap_index(k) for k in (0, 2, 4, 6, 1, 3, 5)] == list(range(7))


@pytest.mark.parametrize("interval", [0.1, 2.5, 4.9])
def test_all_seven_positions_within_half_lsb(ideal, interval):
    converter, calibration, latency = ideal
    positions = set()
    for step in range(7):
        value = interval + step * calibration.lsb
        counts = converter.convert(value)
        assert counts is not None, f"no coincidence at {value} ns"
        positions.add(counts.position)
        error = (decode(counts, calibration, latency) - value) / calibration.lsb
        print(f"interval {value:.3f} ns  position {counts.position}  error {error:+.3f} LSB")
        assert abs(error) <= 0.5 + 1e-9
    assert positions == set(range(7))


def test_known_answer_by_hand():
    # 0.1 ns: coincidence at node 4 (j = 2), one fast node-0 rise after it before the gate
    calibration = Calibration(0.91, 0.77)
    counts = Counts(slow_rise=2, slow_fall=2, fast_rise=2, fast_fall=3, position=4)
    assert decode(counts, calibration, 9.23) == pytest.approx(0.11, abs=1e-9)


def test_long_interval_by_hand():
    # N_S = 6, N_F = 3, j = 0: 6 * 0.91 - 3 * 0.77 - 3.5 * 0.02
    calibration = Calibration(0.91, 0.77)
    counts = Counts(slow_rise=6, slow_fall=7, fast_rise=4, fast_fall=4, position=0)
    assert lap_count(6, 7, 0, 9.23 * 0.77 / 0.91)[0] == 6
    assert lap_count(4, 4, 0, 9.23)[0] == 3
    assert decode(counts, calibration, 9.23) == pytest.approx(3.08, abs=1e-9)


def test_swapped_rings_change_the_sign():
    calibration = Calibration(0.91, 0.77)
    counts = Counts(slow_rise=6, slow_fall=7, fast_rise=4, fast_fall=4, position=0)
    swapped = Counts(slow_rise=4, slow_fall=4, fast_rise=6, fast_fall=7, position=0)
    with pytest.raises(DecodeError):
        decode(swapped, calibration, 9.23)
    assert decode(counts, calibration, 9.23) > 0


@pytest.mark.parametrize("latency, expected", [(5.5, "fall"), (2.0, "rise")])
def test_counter_choice_takes_the_far_edge(latency, expected):
    # j = 0: rises at 7p, falls at 7p - 3.5; the gate is nearer one set of edges in each case
    _, chosen = lap_count(3, 3, 0, latency)
    assert chosen == expected


def test_counter_choice_in_both_orders():
    # j = 2: rises at 5 and 12, falls at 1.5 and 8.5; the unused counter holds a wrong value
    assert lap_count(2, 9, 2, 8.5) == (1, "rise")
    assert lap_count(9, 2, 2, 5.0) == (1, "fall")


@pytest.mark.parametrize(
    "counts",
    [
        Counts(-1, 2, 2, 3, 4),
        Counts(2, 2, 2, 3, 7),
        Counts(2, 2, 64, 3, 4),
        Counts(2, 2, 2.5, 3, 4),
        Counts(2, None, 2, 3, 4),
        Counts(True, 2, 2, 3, 4),
    ],
)
def test_garbled_counts_fail(counts):
    with pytest.raises(DecodeError):
        decode(counts, Calibration(0.91, 0.77), 9.23)


@pytest.mark.parametrize("slow, fast", [(0.77, 0.91), (0.0, 0.77), (float("nan"), 0.77), (None, 0.77)])
def test_garbled_calibration_fails(slow, fast):
    counts = Counts(2, 2, 2, 3, 4)
    with pytest.raises(DecodeError):
        decode(counts, Calibration(slow, fast), 9.23)


def test_latency_window_holds_the_true_latency(ideal):
    converter, calibration, latency = ideal
    counts = converter.convert(2.5)
    (slow, _), (fast, _) = ring_laps(counts, calibration, latency)
    low, high = latency_window(counts, calibration, (slow, fast), assumed=latency)
    print(f"latency {latency:.2f}: window {low:.2f} to {high:.2f}")
    assert low <= latency <= high
    assert 1.0 <= high - low <= 7.0
    # one lap more on either ring is outside every window
    assert latency_window(counts, calibration, (slow + 1, fast), assumed=latency) is None
    assert latency_window(counts, calibration, (slow, fast - 1), assumed=latency) is None


def test_latency_window_refuses_garbled_counts(ideal):
    _, calibration, latency = ideal
    with pytest.raises(DecodeError):
        latency_window(Counts(3, 3, 64, 3, 2), calibration, (3, 3), assumed=latency)


def seam_curve(fast_stage):
    converter = Converter(0.070, fast_stage, fire_delay=0.3, horizon=30.0)
    calibration = Calibration(*converter.periods)
    latency = converter.fire_latency()
    curve = transfer(lambda t: coded_reading(converter.convert(t), calibration, latency),
                     start=0.85, stop=1.15, coarse=0.004, fine=0.0002)
    return curve, calibration


@pytest.mark.parametrize("fast_stage, fraction", [(0.0601, 0.49), (0.0603, 0.515)])
def test_seam_code_is_merged_under_half_an_lsb(fast_stage, fraction):
    curve, calibration = seam_curve(fast_stage)
    laps = calibration.slow_period / calibration.lsb
    assert laps % 1 == pytest.approx(fraction, abs=0.005)
    widths = dnl(curve, calibration.lsb)
    if fraction < 0.5:
        # the seam and the code after it read as one code, 1 + fraction wide, at its middle
        assert max(widths) == pytest.approx(fraction, abs=0.02)
        assert min(widths) > -0.05
    else:
        assert min(widths) == pytest.approx(fraction - 1, abs=0.02)
        assert max(widths) < 0.05
    assert max(abs(inl(curve, calibration.lsb))) < 0.3


def test_seam_rule_leaves_other_codes_alone():
    converter = Converter(0.070, 0.0601, fire_delay=0.3, horizon=30.0)
    calibration = Calibration(*converter.periods)
    latency = converter.fire_latency()
    counts = converter.convert(0.5)
    assert coded_reading(counts, calibration, latency) == decode(counts, calibration, latency)


def test_code_across_steps_over_the_target():
    # code 12 trims under 20 ps and 13 over it, so each names the other
    assert code_across(12, 0.019489, 0.020) == 13
    assert code_across(13, 0.020542, 0.020) == 12
    assert code_across(0, 0.0205, 0.020) is None
    assert code_across(31, 0.0195, 0.020) is None
