"""Readers of the error model's block runs"""

import numpy as np
import pytest

from model.blocks import (BlockError, analyse_sweep, code_bits, pchip, ring_transitions, stage_delays)
from model.timing import NODES, LeadShift, RingModel, RingPair, StageDelays
from sawvern.waveforms import WaveformError

VDD = 1.8
RAMP = 0.04


def node_table(timelines, taps, path, step=0.004):
    """A wrdata table of ring nodes switching at the given times with 40 ps ramps."""
    end = max(max(t.times) for t in timelines.values()) + 0.5
    grid = np.arange(0.0, end, step)
    columns = {"time": grid * 1e-9}
    for prefix, timeline in timelines.items():
        for node in range(NODES):
            rest = VDD if node % 2 == 0 else 0.0
            level = np.full_like(grid, rest)
            for t, after in timeline.node_edges(node):
                before = VDD - after * VDD
                ramp = np.clip((grid - (t - RAMP / 2)) / RAMP, 0.0, 1.0)
                level = np.where(grid >= t - RAMP / 2, before + (after * VDD - before) * ramp, level)
            columns[f"v({prefix}{node})"] = level
            if prefix == "xcore.f":
                columns[f"v(tf{node})"] = np.interp(grid - taps, grid, level)
    names = list(columns)
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        np.savetxt(handle, np.column_stack([columns[name] for name in names]))


# the fast ring one picosecond late on each rise while the slow edge leads by 50 to 300 ps
FAST_SHIFT = LeadShift(leads=(0.0, 0.05, 0.15, 0.30, 0.35), rise=(0.0, 0.0, 0.001, 0.0, 0.0),
                       fall=(0.0, 0.0, 0.0, 0.0, 0.0))
SLOW_STEP = 0.0005


def synthetic_sweep(tmp_path, until=28.0):
    slow = RingModel(StageDelays((0.135,) * NODES, (0.135,) * NODES),
                     far=StageDelays((SLOW_STEP,) * NODES, (0.0,) * NODES))
    fast = RingModel(StageDelays((0.125,) * NODES, (0.125,) * NODES), shift=FAST_SHIFT)
    pair = RingPair(slow, fast, slow_launch=0.8, fast_launch=0.8)
    # fast launched so that its leads after its first lap start near 1.06 ns
    interval = 5.0
    slow_times, fast_times = pair.run(interval, until)
    path = tmp_path / "sweep.txt"
    node_table({"xcore.s": _shifted(slow_times, 0.25), "xcore.f": _shifted(fast_times, 0.25)}, 0.29, path)
    return path, 0.25, 0.25 + interval


def _shifted(timeline, by):
    timeline.times = timeline.times + by
    return timeline


def test_sweep_recovers_a_known_shift_and_step(tmp_path):
    path, start_at, stop_at = synthetic_sweep(tmp_path)
    sweep = analyse_sweep(path, 6, VDD / 2, start_at, stop_at)
    assert sweep.span[0] < -0.3 and sweep.span[1] > 0.9
    assert sweep.slow_alone.rise == pytest.approx((0.135,) * NODES, abs=2e-5)
    assert sweep.slow_far.rise == pytest.approx((SLOW_STEP,) * NODES, abs=5e-5)
    assert sweep.slow_far.fall == pytest.approx((0.0,) * NODES, abs=5e-5)
    assert sweep.fast_far.rise == pytest.approx((0.125,) * NODES, abs=5e-5)
    peak = max(sweep.fast_shift.rise)
    assert peak == pytest.approx(0.001, abs=1.5e-4)
    assert sweep.fast_shift.leads[int(np.argmax(sweep.fast_shift.rise))] == pytest.approx(0.15, abs=0.025)
    assert max(abs(v) for v in sweep.slow_shift.rise) < 1.5e-4
    assert sweep.tap_delay == pytest.approx(0.29, abs=0.002)
    assert sweep.launch["slow"] == pytest.approx(0.8, abs=1e-3)
    assert sweep.launch["fast"] == pytest.approx(0.8, abs=1e-3)


def test_short_sweep_fails(tmp_path):
    path, start_at, stop_at = synthetic_sweep(tmp_path, until=16.0)
    with pytest.raises(BlockError):
        analyse_sweep(path, 6, VDD / 2, start_at, stop_at)


def test_sweep_without_a_tap_column_fails(tmp_path):
    path, start_at, stop_at = synthetic_sweep(tmp_path)
    lines = path.read_text().splitlines()
    lines[0] = lines[0].replace("v(tf3)", "v(tx3)")
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(WaveformError):
        analyse_sweep(path, 6, VDD / 2, start_at, stop_at)


def test_transitions_follow_the_ring():
    edges = [[(0.0, 0), (0.7, 1)], [(0.1, 1), (0.8, 0)], [(0.2, 0)], [(0.3, 1)], [(0.4, 0)], [(0.5, 1)],
             [(0.6, 0)]]
    assert ring_transitions(edges) == pytest.approx([0.0, 0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8])


def test_transitions_out_of_order_fail():
    edges = [[(0.0, 0)], [(0.2, 1)], [(0.1, 0)], [], [], [], []]
    with pytest.raises(WaveformError):
        ring_transitions(edges)


def test_stage_delays_of_a_known_lap():
    times = np.cumsum([0.0] + [0.06 if m % 2 else 0.05 for m in range(1, 30)])
    delays = stage_delays(times)
    assert delays.rise == pytest.approx((0.06,) * NODES)
    assert delays.fall == pytest.approx((0.05,) * NODES)
    with pytest.raises(WaveformError):
        stage_delays(times[:20])


def test_pchip_is_exact_on_a_line_and_stays_monotone():
    x = [0.5, 0.8, 1.0, 1.6]
    assert pchip(x, [2 * v + 1 for v in x], [0.6, 1.3]) == pytest.approx([2.2, 3.6])
    steep = pchip(x, [10.0, 2.0, 1.0, 0.9], np.linspace(0.5, 1.6, 50))
    assert np.all(np.diff(steep) <= 1e-12)
    # straight on beyond the ends
    assert pchip([0.0, 1.0], [1.0, 3.0], [-0.5, 1.5]) == pytest.approx([0.0, 4.0])
    with pytest.raises(BlockError):
        pchip([1.0, 0.5], [1.0, 2.0], 0.7)


def test_code_bits_put_bit_zero_first():
    assert code_bits(6) == [0, 1, 1, 0, 0]
    with pytest.raises(BlockError):
        code_bits(32)


class _Run:
    """Planning delays for a sweep: the slow ring alone at `lsb` above a 1.75 ns fast ring."""

    def __init__(self, lsb):
        self.lsb = lsb
        self.together = {"fast": 1.75}

    def slow_at(self, code):
        stage = (1.75 + NODES * self.lsb) / (2 * NODES)
        return StageDelays((stage,) * NODES, (stage,) * NODES)

    def launch_at(self, code):
        return 0.8


def _planned(lsb, outcomes):
    """Plans that CoreRuns.sweep passes on, each attempt giving the next outcome."""
    from model.blocks import CoreRuns
    runs = CoreRuns.__new__(CoreRuns)
    plans = []

    def attempt(code, run, slow_guess, fast_period, plan, scale):
        plans.append((plan, scale))
        outcome = outcomes[len(plans) - 1]
        if isinstance(outcome, Exception):
            raise outcome
        return outcome

    runs._sweep = attempt
    return runs.sweep(9, _Run(lsb)), plans


def test_sweep_plans_on_the_lsb_alone_within_the_trim_range():
    result, plans = _planned(0.0204, ["swept"])
    assert result == "swept"
    assert plans[0][0] == pytest.approx(0.0204) and plans[0][1] == pytest.approx(1.35)


def test_sweep_plans_on_the_target_off_the_trim_range():
    _, plans = _planned(0.0293, ["swept"])
    assert plans[0][0] == pytest.approx(0.020)


def test_short_sweep_is_made_once_more_longer_then_fails():
    from model.blocks import ShortSweep
    # leads fell from 1.15 to 0.20 ns where -0.30 was asked: 1.1 * 1.45 / 0.95 times longer
    result, plans = _planned(0.0204, [ShortSweep(0.20, 1.15), "swept"])
    assert result == "swept"
    assert plans[1][1] == pytest.approx(1.35 * 1.1 * 1.45 / 0.95)
    with pytest.raises(ShortSweep):
        _planned(0.0204, [ShortSweep(0.20, 1.15), ShortSweep(-0.10, 1.15)])
