"""False FIRE coincidence finder and verdicts"""

import csv
import io
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
sys.path.insert(0, str(ROOT))

from false_fire import TIE_PS, column, judge, node_coincidence, report  # noqa: E402
from sawvern.events import Ring  # noqa: E402
from sawvern.waveforms import WaveformError  # noqa: E402

SUPPLY = 1.8
SLOW_STAGE = 0.080
FAST_STAGE = 0.070
RAMP = 0.010


def ramp_wave(start_level, edges):
    """Breakpoints of a node switching between rails with linear ramps centred on its edges (ns)."""
    points = [(0.0, start_level * SUPPLY)]
    for time, level in edges:
        points += [(time - RAMP / 2, (1 - level) * SUPPLY), (time + RAMP / 2, level * SUPPLY)]
    return points


def write_table(path, interval, fire=(), until=5.0, drop=None):
    """wrdata table of ideal rings, the fast one launched `interval` ns after the slow one."""
    slow = Ring(0.0, (SLOW_STAGE,) * 7)
    fast = Ring(interval, (FAST_STAGE,) * 7)
    waves = {}
    for k in range(7):
        rest = 1 if k % 2 == 0 else 0
        waves[f"v(xcore.s{k})"] = ramp_wave(rest, slow.node_edges(k, until))
        waves[f"v(xcore.f{k})"] = ramp_wave(rest, fast.node_edges(k, until))
    fire_edges = []
    for time in fire:
        fire_edges += [(time, 1), (time + 0.2, 0)]
    waves["v(fire)"] = ramp_wave(0, fire_edges)
    waves.pop(drop, None)

    # sample every wave at the breakpoints of all of them
    times = np.unique([time for points in waves.values() for time, _ in points] + [until])
    columns = [times * 1e-9]
    for points in waves.values():
        columns.append(np.interp(times, [time for time, _ in points], [value for _, value in points]))
    header = " ".join(["time"] + list(waves))
    np.savetxt(path, np.column_stack(columns), header=header, comments="", fmt="%.12e")
    return path


def test_column_prefers_the_vector_name():
    print("fire: column lookup")
    table = {"v(fire)": 1, "fire": 2, "xcore.s0": 3}
    assert column(table, "fire") == 1
    assert column(table, "xcore.s0") == 3
    with pytest.raises(WaveformError):
        column(table, "xcore.f0")


# interval ns, position, lead ps, lead of the comparison before ps
KNOWN = [(0.253, 4, -7.0, 13.0), (0.247, 4, -13.0, 7.0), (0.293, 1, -7.0, 13.0)]


@pytest.mark.parametrize("interval, position, lead, previous", KNOWN)
def test_node_coincidence(tmp_path, interval, position, lead, previous):
    print(f"fire: ideal rings {interval} ns apart")
    # the n-th rise of the ring (odd n) is at node n mod 7, and slow leads it by interval - (n + 1) * 10 ps
    rise = round((interval * 1e3 - lead) / 10) - 1
    fast_edge = interval + (rise + 1) * FAST_STAGE
    fire_at = fast_edge + 15 * FAST_STAGE + 0.3
    node = node_coincidence(write_table(tmp_path / "case0", interval, fire=[fire_at]), SUPPLY / 2)
    assert node["position"] == position == rise % 7
    assert node["lead_ps"] == pytest.approx(lead, abs=0.05)
    assert node["previous_lead_ps"] == pytest.approx(previous, abs=0.05)
    assert node["comparison_ns"] == pytest.approx(2 * FAST_STAGE, abs=1e-6)
    assert node["fast_edge_ns"] == pytest.approx(fast_edge, abs=1e-5)
    assert node["compare_ns"] == pytest.approx(fast_edge + 15 * FAST_STAGE, abs=1e-5)
    assert node["fire_ns"] == pytest.approx(fire_at, abs=1e-5)
    assert node["fire_count"] == 1


def test_first_of_two_fires(tmp_path):
    print("fire: two FIRE pulses")
    node = node_coincidence(write_table(tmp_path / "case0", 0.253, fire=[3.4, 4.1]), SUPPLY / 2)
    assert node["fire_ns"] == pytest.approx(3.4, abs=1e-5)
    assert node["fire_count"] == 2
    assert judge({"fire": 3.4e-9, "position": 4}, node) == "false"


def test_no_fire(tmp_path):
    print("fire: FIRE never rises")
    node = node_coincidence(write_table(tmp_path / "case0", 0.253), SUPPLY / 2)
    assert node["fire_ns"] is None and node["fire_count"] == 0
    assert judge({"fire": -1, "position": 0}, node) == "missed"


def test_no_coincidence(tmp_path):
    print("fire: fast ring launched too late to catch up")
    node = node_coincidence(write_table(tmp_path / "case0", 0.253, until=1.5), SUPPLY / 2)
    assert node is None
    assert judge({"fire": -1, "position": 0}, node) == "no node coincidence in the window"


def test_missing_column(tmp_path):
    print("fire: table without fast node 3")
    with pytest.raises(WaveformError):
        node_coincidence(write_table(tmp_path / "case0", 0.253, drop="v(xcore.f3)"), SUPPLY / 2)


def test_missing_or_garbled_table(tmp_path):
    print("fire: missing and garbled tables")
    with pytest.raises(OSError):
        node_coincidence(tmp_path / "case9", SUPPLY / 2)
    garbled = tmp_path / "case1"
    garbled.write_text("0 1.8 0\n1e-10 1.8 0\n")
    with pytest.raises(WaveformError):
        node_coincidence(garbled, SUPPLY / 2)


def coincidence(position=4, lead=-7.0, previous=13.0, fire_ns=3.5, count=1):
    return {"position": position, "compare_ns": 3.123, "lead_ps": lead, "previous_lead_ps": previous,
            "fire_ns": fire_ns, "fire_count": count, "comparison_ns": 0.14, "fast_edge_ns": 2.073}


@pytest.mark.parametrize("case, node, verdict", [
    ({"fire": 3.5e-9, "position": 4}, coincidence(), "ok"),
    ({"fire": -1, "position": 4}, coincidence(), "missed"),
    ({"fire": 3.5e-9, "position": 4}, coincidence(fire_ns=None), "missed"),
    ({"fire": 3.5e-9, "position": 4}, coincidence(count=2), "false"),
    ({"fire": 3.5e-9, "position": 4}, coincidence(fire_ns=2.0), "false"),

    # one comparison early (2 before 4) or late (6 after 4)
    ({"fire": 3.5e-9, "position": 2}, coincidence(previous=TIE_PS - 0.5), "tie"),
    ({"fire": 3.5e-9, "position": 2}, coincidence(previous=TIE_PS + 0.5), "false"),
    ({"fire": 3.5e-9, "position": 2}, coincidence(previous=-0.5), "false"),
    ({"fire": 3.5e-9, "position": 6}, coincidence(lead=-TIE_PS + 0.5), "tie"),
    ({"fire": 3.5e-9, "position": 6}, coincidence(lead=-TIE_PS - 0.5), "false"),
    ({"fire": 3.5e-9, "position": 6}, coincidence(lead=0.5), "false"),

    # early and late across the wrap of the comparison order (6 then 1)
    ({"fire": 3.5e-9, "position": 6}, coincidence(position=1, previous=2.0), "tie"),
    ({"fire": 3.5e-9, "position": 1}, coincidence(position=6, lead=-2.0), "tie"),
    ({"fire": 3.5e-9, "position": 1}, coincidence(position=6, previous=2.0, lead=-20.0), "false"),

    # two comparisons away is never a tie
    ({"fire": 3.5e-9, "position": 0}, coincidence(previous=1.0, lead=-1.0), "false"),
    ({"fire": 3.5e-9, "position": 1}, coincidence(previous=1.0, lead=-1.0), "false"),
])
def test_judge(case, node, verdict):
    print(f"fire: FIRE at {case['position']}, coincidence at {node['position']}")
    assert judge(case, node) == verdict


def test_report(capsys):
    print("fire: report of a judged and an unjudged case")
    found = {"rings": [1.12e-9, 0.98e-9, 20e-12, 150e-12], "problems": [], "rows": [
        {"case": 3, "kind": "coincidence", "residue": 1.3e-10, "fire": 3.5e-9, "position": 4,
         "node": coincidence(), "verdict": "ok"},
        {"case": 11, "kind": "under 1 LSB", "residue": 1e-11, "fire": -1, "position": 0,
         "node": None, "verdict": "no node coincidence in the window"}]}
    stream = io.StringIO()
    report("tt", 1, found, csv.writer(stream))
    assert "old boundary X 757.0 ps" in capsys.readouterr().out

    # check the latency in comparisons and the unjudged row
    rows = list(csv.reader(io.StringIO(stream.getvalue())))
    assert rows[0] == ["tt", "1", "3", "coincidence", "130.00", "4", "4", "-7.000", "13.000", "10.193", "ok"]
    assert rows[1][:7] == ["tt", "1", "11", "under 1 LSB", "10.00", "-", ""]
    assert all(math.isnan(float(value)) for value in rows[1][7:10])
    assert rows[1][10] == "no node coincidence in the window"
