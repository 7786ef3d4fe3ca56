"""Coincidence on the ring-node edges"""

import numpy as np
import pytest

from sawvern.events import Ring
from sawvern.top import coincidence_edges, node_coincidence
from sawvern.waveforms import WaveformError

SUPPLY = 1.8
SLOW_STAGE = 0.080
FAST_STAGE = 0.070
RAMP = 0.010


def ring_edges(interval, until=5.0):
    """Node edges of ideal rings, the fast one launched `interval` ns after the slow one."""
    slow = Ring(0.0, (SLOW_STAGE,) * 7)
    fast = Ring(interval, (FAST_STAGE,) * 7)
    return [slow.node_edges(k, until) for k in range(7)], [fast.node_edges(k, until) for k in range(7)]


# interval ns, position, coincidence rise of the fast ring (its n-th stage), fast edge lead on the slow edge ps
# The n-th rise (odd n) is at node n mod 7, fast at interval + (n + 1) 70 ps and slow at (n + 1) 80 ps.
KNOWN = [(0.253, 4, 25, 7.0), (0.247, 4, 25, 13.0), (0.293, 1, 29, 7.0)]


@pytest.mark.parametrize("interval, position, rise, lead", KNOWN)
def test_known_coincidence(interval, position, rise, lead):
    print(f"coincidence: ideal rings {interval} ns apart")
    found = coincidence_edges(*ring_edges(interval))
    assert found.position == position == rise % 7
    assert found.fast_edge == pytest.approx(interval + (rise + 1) * FAST_STAGE, abs=1e-9)
    assert found.slow_edge == pytest.approx((rise + 1) * SLOW_STAGE, abs=1e-9)
    # slow edge less fast edge: positive, since the fast edge came first
    assert found.lead * 1e3 == pytest.approx(lead, abs=1e-6)
    assert found.lap == pytest.approx(14 * FAST_STAGE, abs=1e-9)
    # compared on the falling fast tap k+1, fifteen fast stages after the edge judged
    assert found.compare_time == pytest.approx(found.fast_edge + 15 * FAST_STAGE, abs=1e-9)


def test_no_coincidence():
    print("coincidence: fast ring launched too late to catch up in the window")
    assert coincidence_edges(*ring_edges(0.253, until=1.5)) is None


def garble(interval, how):
    slow, fast = ring_edges(interval)
    if how == "missing node":
        fast.pop(3)
    elif how == "edge out of order":
        slow[2][4], slow[2][5] = slow[2][5], slow[2][4]
    elif how == "level not 0 or 1":
        fast[5][1] = (fast[5][1][0], 2)
    elif how == "bare time":
        slow[0][0] = slow[0][0][0]
    return slow, fast


@pytest.mark.parametrize("how", ["missing node", "edge out of order", "level not 0 or 1", "bare time"])
def test_garbled_edges_raise(how):
    print(f"coincidence: {how}")
    with pytest.raises(WaveformError):
        coincidence_edges(*garble(0.253, how))


def ramp_wave(start_level, edges):
    points = [(0.0, start_level * SUPPLY)]
    for time, level in edges:
        points += [(time - RAMP / 2, (1 - level) * SUPPLY), (time + RAMP / 2, level * SUPPLY)]
    return points


def test_converter_reader_keeps_its_sign(tmp_path):
    print("coincidence: converter bench reader on ideal rings 0.253 ns apart")
    slow, fast = ring_edges(0.253)
    waves = {}
    for k in range(7):
        rest = 1 if k % 2 == 0 else 0
        waves[f"v(xdut.xcore.s{k})"] = ramp_wave(rest, slow[k])
        waves[f"v(xdut.xcore.f{k})"] = ramp_wave(rest, fast[k])
    fire_at = 0.253 + 26 * FAST_STAGE + 15 * FAST_STAGE + 0.3
    waves["v(xdut.fire)"] = ramp_wave(0, [(fire_at, 1), (fire_at + 0.2, 0)])
    times = np.unique([time for points in waves.values() for time, _ in points] + [5.0])
    columns = [times * 1e-9] + [np.interp(times, [t for t, _ in p], [v for _, v in p]) for p in waves.values()]
    path = tmp_path / "nodes.txt"
    np.savetxt(path, np.column_stack(columns), header=" ".join(["time"] + list(waves)), comments="", fmt="%.12e")

    node = node_coincidence(path, SUPPLY / 2, 0.253)
    assert node["position"] == 4
    # the converter benches count the lead positive when the fast edge came first (tools/false_fire.py: negative)
    assert node["lead_ps"] == pytest.approx(7.0, abs=0.05)
    assert node["fire_latency"] == pytest.approx((15 * FAST_STAGE + 0.3) / (2 * FAST_STAGE), abs=1e-3)
    assert node["launch_offset_ps"] == pytest.approx(0.0, abs=0.05)
