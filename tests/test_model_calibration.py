"""Start-up calibration of the error model"""

import pytest

from model.calibration import Counting, TrimSearch, counted_period, fraction_error, free_period
from model.timing import NODES, LeadShift, RingModel, StageDelays
from sawvern.decoder import Calibration


def ring(stage, shift=None):
    return RingModel(StageDelays((stage,) * NODES, (stage,) * NODES), shift=shift or LeadShift())


def test_counted_period_is_the_window_over_whole_laps():
    # 64 us over a 2 ns lap: 32,000 laps, or 32,001 when the window opens just before an edge
    assert counted_period(2.0, 64000.0, 0.5) == pytest.approx(2.0)
    assert counted_period(1.99999, 64000.0, 0.99) == pytest.approx(64000.0 / 32001)
    assert counted_period(2.00001, 64000.0, 0.0) == pytest.approx(64000.0 / 31999)


@pytest.mark.parametrize("period, window, phase", [(0.0, 64000.0, 0.5), (2.0, 64000.0, 1.0), (2.0, 1.0, 0.1)])
def test_counted_period_refuses_what_it_cannot_count(period, window, phase):
    with pytest.raises(ValueError):
        counted_period(period, window, phase)


def test_free_period_averages_the_shift_over_every_lead():
    # a 1 ps rise shift over the leads of 30 % of the lap adds 7 x 0.3 ps to the lap
    period = 0.140 * 14
    low = -0.4 * period
    shift = LeadShift(leads=(low + 0.2 * period - 1e-9, low + 0.2 * period, low + 0.5 * period,
                             low + 0.5 * period + 1e-9),
                      rise=(0.0, 0.001, 0.001, 0.0), fall=(0.0, 0.0, 0.0, 0.0))
    assert free_period(ring(0.140, shift), period) == pytest.approx(period + 7 * 0.001 * 0.3, abs=2e-6)


def test_fraction_error_folds_into_half_an_lsb():
    true = Calibration(1.9, 1.76)
    assert fraction_error(true, true) == pytest.approx(0.0)
    # a slow period 0.1 ps long adds about 0.1 / 20 x 95 / ... to T_S/LSB, with its sign
    longer = Calibration(1.9001, 1.76)
    shorter = Calibration(1.8999, 1.76)
    assert fraction_error(true, longer) < 0 < fraction_error(true, shorter)
    assert abs(fraction_error(true, Calibration(1.95, 1.76))) <= 0.5


def test_search_finds_the_code_nearest_twenty_picoseconds():
    # the slow stage grows by 1 ps a code from 100 ps, the fast stage is 98 ps: LSB 4 + 2 x code ps
    search = TrimSearch(lambda code: ring(0.100 + 0.001 * code), ring(0.098))
    code, calibration = search.search()
    assert code == 8
    assert calibration.lsb == pytest.approx(0.020, abs=1e-4)


def test_counting_quantizes_both_rings():
    counting = Counting(cycles=400)
    calibration = counting.measure(1.9, 1.76, 0.99, 0.0)
    assert calibration.slow_period == pytest.approx(2000.0 / 1053)
    assert calibration.fast_period == pytest.approx(2000.0 / 1136)
