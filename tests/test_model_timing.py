"""Ring timing of the error model"""

import numpy as np
import pytest

from model.timing import LAP, NODES, LeadShift, RingModel, RingPair, StageDelays, TimingError, _leads


def ring(stage, rise_extra=0.0, fall_extra=0.0, **kwargs):
    return RingModel(StageDelays((stage + rise_extra,) * NODES, (stage + fall_extra,) * NODES), **kwargs)


def test_ideal_ring_switches_each_node_in_turn():
    slow, _ = RingPair(ring(0.070), ring(0.060)).run(interval=5.0, until=4.0)
    times = slow.times
    assert np.allclose(np.diff(times), 0.070)
    # node 0 falls at the launch, node 1 rises one stage later, node 0 rises after a lap
    assert slow.node_edges(0)[:2] == [(0.0, 0), (pytest.approx(0.070 * NODES), 1)]
    assert slow.node_edges(1)[0] == (pytest.approx(0.070), 1)


def test_period_is_every_rise_and_fall():
    assert StageDelays((0.07,) * 7, (0.05,) * 7).period == pytest.approx(0.84)


def test_leads_are_positive_when_the_slow_edge_comes_first():
    slow, fast = RingPair(ring(0.070), ring(0.060)).run(interval=0.1, until=2.0)
    leads = _leads(fast.times, slow.times, 0.98, slow=False)
    # fast node 1 rises 0.1 ns after slow node 1 less one LSB, the stage difference
    assert leads[1] == pytest.approx(0.1 - 0.010, abs=1e-9)
    assert leads[3] == pytest.approx(0.1 - 0.030, abs=1e-9)
    # the fall takes the lead of the rise before it at its node
    assert leads[8] == leads[1]
    slow_leads = _leads(slow.times, fast.times, 0.98, slow=True)
    assert slow_leads[1] == pytest.approx(leads[1])


def test_leads_stop_where_the_other_ring_ends():
    slow, fast = RingPair(ring(0.070), ring(0.060)).run(interval=0.1, until=1.0)
    leads = _leads(fast.times, slow.times[:10], 0.98, slow=False)
    assert np.isnan(leads[-1])


def test_lead_shift_slows_the_losing_fast_ring():
    # every fast rise one picosecond late while the slow edge leads
    shift = LeadShift(leads=(-0.001, 0.0), rise=(0.0, 0.001), fall=(0.0, 0.0))
    plain = RingPair(ring(0.070), ring(0.060)).run(interval=0.5, until=3.0)[1].times
    shifted = RingPair(ring(0.070), ring(0.060, shift=shift)).run(interval=0.5, until=3.0)[1].times
    # seven fast rises a lap, all with the slow edge leading in the first laps
    assert shifted[LAP] - plain[LAP] == pytest.approx(0.007, abs=2e-4)
    assert shifted[1] - plain[1] == pytest.approx(0.001, abs=1e-9)


def test_first_lap_adds_to_the_launch_transitions_only():
    extra = (0.0, 0.005) + (0.0,) * (LAP - 2)
    plain = RingPair(ring(0.070), ring(0.060)).run(1.0, 3.0)[0].times
    started = RingPair(ring(0.070, first_lap=extra), ring(0.060)).run(1.0, 3.0)[0].times
    assert np.allclose(started[1:] - plain[1:], 0.005)


@pytest.mark.parametrize("bad", [
    dict(alone=StageDelays((0.07,) * 6, (0.07,) * 7)),
    dict(alone=StageDelays((0.07,) * 7, (0.07,) * 6 + (float("nan"),))),
    dict(alone=StageDelays((0.07,) * 7, (0.07,) * 7), shift=LeadShift((0.1, 0.0), (0, 0), (0, 0))),
    dict(alone=StageDelays((0.07,) * 7, (0.07,) * 7), first_lap=(0.0,) * 3),
])
def test_garbled_ring_fails(bad):
    with pytest.raises(TimingError):
        RingPair(RingModel(**bad), ring(0.060))
