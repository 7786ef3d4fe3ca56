"""Edge reading tests"""

import numpy as np
import pytest

from sawvern.waveforms import WaveformError, edges, read_table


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
