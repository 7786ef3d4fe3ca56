"""Edge reading tests"""

import numpy as np
import pytest

from sawvern.waveforms import WaveformError, edges, launch_time, read_table


def test_edges_of_a_known_ramp():
    times = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    values = np.array([0.0, 1.8, 1.8, 0.0, 0.0])
    found = edges(times, values, 0.9)
    assert found == [(pytest.approx(0.5), 1), (pytest.approx(2.5), 0)]


def test_edge_time_scales_with_the_slope():
    times = np.array([0.0, 2.0])
    assert edges(times, np.array([0.0, 1.8]), 0.45)[0][0] == pytest.approx(0.5)
    assert edges(times, np.array([1.8, 0.0]), 0.45)[0] == (pytest.approx(1.5), 0)


def test_table_round_trip(tmp_path):
    path = tmp_path / "nodes.txt"
    path.write_text("time v(a) v(b)\n0 0 1.8\n1e-9 1.8 0\n")
    table = read_table(path)
    assert list(table) == ["time", "v(a)", "v(b)"]
    assert table["v(b)"][1] == 0


@pytest.mark.parametrize("text", ["", "v(a) time\n0 1\n", "time v(a)\n0 1\n1 2 3\n", "time v(a)\n0 x\n1 2\n"])
def test_garbled_tables_fail(tmp_path, text):
    path = tmp_path / "nodes.txt"
    path.write_text(text)
    with pytest.raises((WaveformError, ValueError)):
        read_table(path)


def ring_edges(launch, rise, fall, count, stages=7):
    """Node edges of an ideal ring resting at 1, 0, 1, ... with unequal rise and fall delays."""
    nodes = [[] for _ in range(stages)]
    time = launch
    levels = [1 - k % 2 for k in range(stages)]
    for n in range(count):
        node = n % stages
        levels[node] ^= 1
        time += rise if levels[node] else fall
        nodes[node].append((time, levels[node]))
    return nodes


def test_launch_of_a_known_ring():
    nodes = ring_edges(launch=10.0, rise=0.07, fall=0.05, count=70)
    launch, rise, fall = launch_time(nodes, until=100.0)
    assert launch == pytest.approx(10.0, abs=1e-6)
    assert (rise, fall) == (pytest.approx(0.07), pytest.approx(0.05))


def test_launch_tells_the_later_ring():
    slow = ring_edges(launch=10.0, rise=0.07, fall=0.09, count=56)
    fast = ring_edges(launch=12.5, rise=0.07, fall=0.05, count=56)
    offset = launch_time(fast, 100.0)[0] - launch_time(slow, 100.0)[0] - 2.5
    assert offset == pytest.approx(0.0, abs=1e-6)
    late = ring_edges(launch=12.506, rise=0.07, fall=0.05, count=56)
    assert launch_time(late, 100.0)[0] - launch_time(slow, 100.0)[0] - 2.5 == pytest.approx(0.006, abs=1e-6)


def test_launch_ignores_edges_after_the_stop():
    nodes = ring_edges(launch=1.0, rise=0.06, fall=0.06, count=42)
    nodes[0].append((3.6, 1))
    assert launch_time(nodes, until=3.55)[0] == pytest.approx(1.0, abs=1e-6)


def test_launch_needs_a_whole_lap():
    nodes = ring_edges(launch=1.0, rise=0.06, fall=0.06, count=10)
    with pytest.raises(WaveformError):
        launch_time(nodes, until=100.0)
