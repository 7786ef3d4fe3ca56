"""Grant-margin and ring-period readers of the core arbiter bench"""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))

from arbiter_core import (MeasureError, comparisons, first_fast_lead, lap_periods, margin,  # noqa: E402
                          restore_level,
                          nearest_lead, node_comparisons, parse_codes, read_columns, rises, spread, worst)

PS = 1e-12
NS = 1e-9
VDD = 1.8


def ramp_wave(times, edges, rise=100 * PS):
    """A 0 to VDD wave with linear 10 to 90 % ramps centred on each (time, level) edge."""
    values = np.zeros_like(times)
    level = 0.0
    for time, target in edges:
        start, end = time - rise / 2, time + rise / 2
        ramp = np.clip((times - start) / (end - start), 0.0, 1.0)
        after = times >= start
        values[after] = level + (target - level) * ramp[after]
        level = target
    return values


def pulses(rise_times, width=500 * PS):
    edges = []
    for time in rise_times:
        edges += [(time, VDD), (time + width, 0.0)]
    return edges


def test_rises_interpolates_the_crossing():
    times = np.linspace(0, 2 * NS, 2001)
    values = ramp_wave(times, pulses([0.5 * NS, 1.3 * NS]))
    found = rises(times, values, VDD / 2)
    assert found == pytest.approx([0.5 * NS, 1.3 * NS], abs=0.01 * PS)


def test_rises_ignores_falling_edges():
    times = np.linspace(0, 2 * NS, 2001)
    values = ramp_wave(times, [(0.2 * NS, VDD), (0.9 * NS, 0.0)])
    assert list(rises(times, values, VDD / 2)) == pytest.approx([0.2 * NS], abs=0.01 * PS)


def test_lead_is_positive_when_fast_comes_first():
    rows = comparisons(slow=[1.010 * NS], fast=[1.000 * NS, 3.0 * NS], grant=[1.300 * NS], store=[1.700 * NS])
    assert len(rows) == 1
    assert rows[0]["lead"] == pytest.approx(10 * PS)
    assert margin(rows[0]) == pytest.approx(400 * PS)


def test_lead_is_negative_when_slow_comes_first():
    rows = comparisons(slow=[0.990 * NS], fast=[1.000 * NS, 3.0 * NS], grant=[], store=[1.700 * NS])
    assert rows[0]["lead"] == pytest.approx(-10 * PS)
    assert margin(rows[0]) is None


def test_grant_after_store_gives_negative_margin():
    rows = comparisons(slow=[1.002 * NS], fast=[1.000 * NS, 3.0 * NS], grant=[1.900 * NS], store=[1.700 * NS])
    assert margin(rows[0]) == pytest.approx(-200 * PS)


def test_store_is_the_first_tap_rise_after_the_fast_edge():
    rows = comparisons(slow=[1.005 * NS], fast=[1.000 * NS, 3.0 * NS], grant=[1.2 * NS],
                       store=[0.6 * NS, 1.5 * NS, 2.5 * NS])
    assert rows[0]["store"] == pytest.approx(1.5 * NS)
    assert margin(rows[0]) == pytest.approx(300 * PS)


def test_node_comparisons_read_every_position():
    times = np.linspace(0, 4 * NS, 8001)
    columns = {"time": times}
    for k in range(7):
        fast = 1.0 * NS + k * 100 * PS
        columns[f"xcore.f{k}"] = ramp_wave(times, pulses([fast]))
        columns[f"xcore.s{k}"] = ramp_wave(times, pulses([fast + (k + 1) * PS]))
        columns[f"ff{k}"] = ramp_wave(times, pulses([fast + 300 * PS]))
        columns[f"tf{(k + 4) % 7}"] = ramp_wave(times, pulses([fast + 700 * PS]))
    # a second lap of fast edges bounds each comparison's grant window
    for k in range(7):
        fast = 1.0 * NS + k * 100 * PS
        columns[f"xcore.f{k}"] = ramp_wave(times, pulses([fast, fast + 2 * NS]))
    rows = node_comparisons(columns, VDD / 2, 0.5 * NS)
    assert [row["position"] for row in rows] == list(range(7))
    assert [row["lead"] / PS for row in rows] == pytest.approx([k + 1 for k in range(7)], abs=0.05)
    assert all(margin(row) == pytest.approx(400 * PS, abs=0.1 * PS) for row in rows)


def test_node_comparisons_need_every_vector():
    times = np.linspace(0, 1 * NS, 11)
    with pytest.raises(MeasureError, match="xcore.s0"):
        node_comparisons({"time": times}, VDD / 2, 0.0)


def test_first_fast_lead_skips_the_first_lap():
    rows = [{"lead": value * PS} for value in (5, 6, 7, 8, 9, 10, 11, -30, -10, 3, 23)]
    assert first_fast_lead(rows)["lead"] == pytest.approx(3 * PS)


def test_first_fast_lead_fails_without_one():
    with pytest.raises(MeasureError):
        first_fast_lead([{"lead": -value * PS} for value in range(1, 12)])


def test_nearest_lead_picks_the_closest():
    rows = [{"lead": value * PS} for value in (-18.0, 2.4, 22.3)]
    assert nearest_lead(rows, 2 * PS)["lead"] == pytest.approx(2.4 * PS)
    assert nearest_lead(rows, 20 * PS)["lead"] == pytest.approx(22.3 * PS)


@pytest.mark.parametrize("values, expected", [([310.0, 250.0], 250.0), ([250.0, 310.0], 250.0),
                                              ([250.0, None], None), ([None, 250.0], None)])
def test_worst_margin_in_both_orders(values, expected):
    assert worst(values) == expected


def test_worst_of_nothing_fails():
    with pytest.raises(MeasureError):
        worst([])


def test_lap_periods_take_the_chosen_laps():
    edges = [0.0, 2.0, 4.1, 6.3, 8.6, 11.0]
    assert lap_periods(edges, 2, 3) == pytest.approx([2.1, 2.2, 2.3])


def test_lap_periods_fail_when_short():
    with pytest.raises(MeasureError):
        lap_periods([0.0, 2.0, 4.0], 2, 3)


@pytest.mark.parametrize("first, second", [(1970.0, 1960.0), (1960.0, 1970.0)])
def test_spread_in_both_orders(first, second):
    change, high, low = spread({"one": [first, first], "two": [second, second + 0.0]})
    assert change == pytest.approx(10.0)
    assert {high, low} == {"one", "two"}
    assert (high == "one") == (first > second)


def test_spread_needs_two_states():
    with pytest.raises(MeasureError):
        spread({"one": [1970.0]})


def test_read_columns(tmp_path):
    path = tmp_path / "waves.txt"
    path.write_text(" time v(xcore.s0) v(ff1)\n0 0 0\n1e-9 1.8 0.9\n")
    columns = read_columns(path)
    assert list(columns) == ["time", "xcore.s0", "ff1"]
    assert columns["xcore.s0"][1] == pytest.approx(1.8)


def test_read_columns_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="no waveform"):
        read_columns(tmp_path / "waves.txt")


@pytest.mark.parametrize("text", ["time v(a)\n0 0\n1e-9 x\n", "time v(a) v(b)\n0 0\n1e-9 1\n", "v(a)\n0\n1\n",
                                  "time v(a)\n0 0\n"])
def test_read_columns_garbled_fails(tmp_path, text):
    path = tmp_path / "waves.txt"
    path.write_text(text)
    with pytest.raises(MeasureError):
        read_columns(path)


def test_parse_codes():
    assert parse_codes(["tt=10", "ss_cold=5"]) == {"tt": 10, "ss_cold": 5}
    with pytest.raises(MeasureError):
        parse_codes(["tt=ten"])


def test_restore_level_reads_ahead_of_the_first_edge():
    times = np.linspace(0, 10 * NS, 10001)
    latch_a = np.full_like(times, VDD)
    latch_a[(times > 3.5 * NS) & (times < 3.9 * NS)] = 1.2
    latch_b = np.full_like(times, VDD)
    slow = [2.0 * NS, 4.1 * NS, 6.0 * NS]
    # fast leads the second comparison by 100 ps, so the level is read 150 ps ahead of 4.0 ns
    assert restore_level(times, slow, [4.0 * NS], latch_a, latch_b) == pytest.approx(1.2)
    # with the slow edge first the level is read at 3.95 ns, after the latch came back
    assert restore_level(times, slow, [4.3 * NS], latch_a, latch_b) == pytest.approx(VDD)


def test_restore_level_skips_lone_edges():
    times = np.linspace(0, 10 * NS, 101)
    low = np.zeros_like(times)
    assert restore_level(times, [2.0 * NS, 6.0 * NS], [], low, low) is None


def test_restore_level_needs_two_slow_edges():
    with pytest.raises(MeasureError):
        restore_level(np.linspace(0, 1, 3), [0.5], [], np.ones(3), np.ones(3))
