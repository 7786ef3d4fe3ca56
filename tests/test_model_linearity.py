"""Transfer curve, DNL, INL and precision of the error model"""

import numpy as np
import pytest

from model.converter import Detection, ModelConverter
from model.linearity import (LinearityError, Transfer, code_widths, dnl, inl, non_monotonic, pass_probability,
                             precision, transfer, worst)
from model.timing import NODES, LeadShift, RingModel, RingPair, StageDelays
from sawvern.decoder import Calibration


def converter(slow_rise=(0.0,) * NODES, fast_shift=None, offsets=(0.0,) * NODES, jitter=None):
    # 70 and 60 ps stages: LSB 20 ps and T_S/LSB exactly 49, so there is no seam
    slow = RingModel(StageDelays(tuple(0.070 + extra for extra in slow_rise), (0.070,) * NODES))
    fast = RingModel(StageDelays((0.060,) * NODES, (0.060,) * NODES), shift=fast_shift or LeadShift())
    rings = RingPair(slow, fast, jitter=jitter or {})
    calibration = Calibration(slow.alone.period, fast.alone.period)
    return ModelConverter(rings, Detection(fire_delay=0.3, offsets=offsets), calibration,
                          fire_latency=(15 * 0.060 + 0.3) / (2 * 0.060))


def test_ideal_rings_have_no_dnl_or_inl():
    model = converter()
    curve = transfer(model.reading, start=0.0, stop=1.2, coarse=0.006, fine=0.0002)
    lsb = model.calibration.lsb
    assert abs(worst(dnl(curve, lsb))) < 0.02
    assert abs(worst(inl(curve, lsb))) < 0.02
    assert non_monotonic(curve) == []


# one slow rise off by 140/41 ps or -140/43 ps keeps T_S/LSB a whole number (48 or 50), so no seam
@pytest.mark.parametrize("extra, node, expected", [(0.140 / 41, 3, 0.143), (-0.140 / 43, 5, -0.143)])
def test_one_slow_stage_off_gives_its_dnl(extra, node, expected):
    # the code of that stage's comparison widens by the error, against an LSB that the
    # calibration measures a seventh of the error longer
    rise = [0.0] * NODES
    rise[node] = extra
    model = converter(slow_rise=tuple(rise))
    lsb = model.calibration.lsb
    assert lsb == pytest.approx(0.020 + extra / 7)
    curve = transfer(model.reading, start=0.0, stop=1.2, coarse=0.006, fine=0.0002)
    assert worst(dnl(curve, lsb)) == pytest.approx(expected, abs=0.02)


def test_decision_offset_moves_two_codes():
    offsets = [0.0] * NODES
    offsets[2] = 0.004
    model = converter(offsets=tuple(offsets))
    widths = dnl(transfer(model.reading, start=0.0, stop=1.2, coarse=0.006, fine=0.0002), model.calibration.lsb)
    # the code before position 2 loses 4 ps and the one after gains them
    assert max(widths) == pytest.approx(0.2, abs=0.02)
    assert min(widths) == pytest.approx(-0.2, abs=0.02)


def test_known_lead_shift_gives_its_reading():
    # every fast rise 0.8 ps late while the slow edge leads: the lead of a 0.51 ns interval falls by
    # 19.2 ps a comparison instead of 20, so it turns at comparison 27 instead of 26
    shift = LeadShift(leads=(-0.001, 0.0), rise=(0.0, 0.0008), fall=(0.0, 0.0))
    plain = converter()
    late = converter(fast_shift=shift)
    late.calibration = plain.calibration
    difference = (late.reading(0.51) - plain.reading(0.51)) / plain.calibration.lsb
    assert difference == pytest.approx(1.0, abs=0.01)


def test_non_monotonic_codes_are_judged_by_what_they_occupy():
    curve = Transfer(edges=(0.0, 0.02, 0.04, 0.045, 0.06, 0.08),
                     readings=(0.01, 0.03, 0.05, 0.047, 0.07))
    assert non_monotonic(curve) == [(0.045, pytest.approx(0.003))]
    widths = dnl(curve, 0.02)
    # whole codes 0.03, 0.047 and 0.05 ns, 20, 15 and 5 ps wide
    assert sorted(np.round(widths, 3)) == [-0.75, -0.25, 0.0]


def test_missing_code_counts_minus_one():
    curve = Transfer(edges=(0.0, 0.02, 0.04, 0.06, 0.08), readings=(0.01, 0.03, 0.07, 0.09))
    assert min(dnl(curve, 0.02)) == -1.0


@pytest.mark.parametrize("values, expected", [([0.3, -0.5, 0.1], -0.5), ([-0.3, 0.5, 0.1], 0.5)])
def test_worst_keeps_the_sign_of_the_largest(values, expected):
    assert worst(values) == expected


@pytest.mark.parametrize("values", [[], [0.1, float("nan")]])
def test_worst_of_nothing_fails(values):
    with pytest.raises(LinearityError):
        worst(values)


def test_curve_without_a_whole_code_fails():
    with pytest.raises(LinearityError):
        dnl(Transfer(edges=(0.0, 0.01, 0.02), readings=(0.01, 0.03)), 0.02)


def test_precision_is_quantization_without_jitter():
    model = converter()
    spread, _ = precision(model.reading, model.calibration.lsb, np.random.default_rng(3), interval=0.5,
                          shots=400)
    assert spread == pytest.approx(0.020 / np.sqrt(12), rel=0.1)


def test_jitter_adds_to_the_spread():
    quiet, _ = precision(converter().reading, 0.020, np.random.default_rng(3), interval=0.5, shots=400)
    jitter = {edge: 0.002 for edge in ("slow_rise", "slow_fall", "fast_rise", "fast_fall")}
    noisy, _ = precision(converter(jitter=jitter).reading, 0.020, np.random.default_rng(3), interval=0.5,
                         shots=400)
    assert noisy > quiet * 1.2


def test_code_widths_carry_the_seam_and_the_offsets():
    offsets = np.zeros(NODES)
    offsets[3] = 0.002
    widths = code_widths(0.020, 0.985, np.zeros(NODES), np.zeros(NODES), offsets)
    # 49.25 comparisons a lap: the quarter-LSB seam is merged into the last code
    assert len(widths) == 49
    assert widths[-1] == pytest.approx(1.25)
    # position 3 is the second comparison: its code gains 0.1 LSB and the next loses it
    assert widths[1] == pytest.approx(1.1)
    assert widths[2] == pytest.approx(0.9)


def test_pass_probability_falls_with_the_offset_sigma():
    rng = np.random.default_rng(5)
    narrow = pass_probability(0.020, 0.985, 0.001, 0.001, 0.9, rng, draws=300)
    wide = pass_probability(0.020, 0.985, 0.001, 0.010, 0.9, rng, draws=300)
    assert narrow == 1.0
    assert wide < 0.5


def test_readings_a_fraction_of_an_lsb_apart_are_one_code():
    # a residue caught a relative lap late reads 0.24 ps from the next residue's code
    curve = Transfer(edges=(0.0, 0.02, 0.04, 0.0402, 0.06, 0.08),
                     readings=(0.01, 0.03, 0.05, 0.05024, 0.07))
    widths = dnl(curve, 0.02)
    assert sorted(np.round(widths, 3)) == [0.0, 0.0]
    assert non_monotonic(curve) == []
