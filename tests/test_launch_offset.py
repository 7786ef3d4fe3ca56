"""Ring-node fit of the launch offset"""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))

from launch_offset import FIRST_RISE, MeasureError, offsets, parse  # noqa: E402


def ring_log(interval, ring, launch, fall, rise, laps=3):
    """EDGE lines of an ideal ring launched at `launch`, with separate fall and rise delays."""
    lines = []
    for node in range(7):
        for lap in range(1, laps + 1):
            transition = FIRST_RISE[node] + 14 * (lap - 1)
            time = launch + transition // 2 * (fall + rise)
            lines.append(f"EDGE interval={interval} node={ring}{node} rise={lap} t={time}")
    return lines


def converter_log(interval, slow_late, fast_late, ts=2.05e-9):
    tp = ts + interval
    lines = [f"PINS interval={interval} ts={ts} tp={tp}"]
    lines += ring_log(interval, "s", ts + 0.8e-9 + slow_late, 80e-12, 70e-12)
    lines += ring_log(interval, "f", tp + 0.8e-9 + fast_late, 60e-12, 70e-12)
    return "\n".join(lines)


def test_known_offset_and_lsb():
    print("fit: slow ring 9 ps late")
    rows = offsets(parse(converter_log(2.5e-9, 9e-12, 0.0)))
    assert rows[0]["t0_ps"] == pytest.approx(-9.0, abs=1e-6)
    assert rows[0]["lsb_ps"] == pytest.approx(20.0, abs=1e-6)
    assert rows[0]["residual_ps"] < 1e-6


def test_sign_follows_the_late_ring():
    print("fit: fast ring 4 ps late, then slow ring 4 ps late")
    assert offsets(parse(converter_log(0.1e-9, 0.0, 4e-12)))[0]["t0_ps"] == pytest.approx(4.0, abs=1e-6)
    assert offsets(parse(converter_log(0.1e-9, 4e-12, 0.0)))[0]["t0_ps"] == pytest.approx(-4.0, abs=1e-6)


def test_failed_measure_fails():
    print("fit: one rise not found")
    text = converter_log(2.5e-9, 0.0, 0.0).replace("node=f3 rise=2 t=", "node=f3 rise=2 t=-1 old=")
    with pytest.raises(MeasureError):
        parse(text)


def test_swapped_edge_fails():
    print("fit: two edges of one ring swapped")
    lines = converter_log(2.5e-9, 0.0, 0.0).splitlines()
    first = next(i for i, line in enumerate(lines) if "node=s1 rise=1" in line)
    second = next(i for i, line in enumerate(lines) if "node=s3 rise=1" in line)
    times = [lines[first].split("t=")[1], lines[second].split("t=")[1]]
    lines[first] = lines[first].split("t=")[0] + "t=" + times[1]
    lines[second] = lines[second].split("t=")[0] + "t=" + times[0]
    with pytest.raises(MeasureError):
        offsets(parse("\n".join(lines)))


def test_empty_log_fails():
    print("fit: empty log")
    with pytest.raises(MeasureError):
        parse("ngspice finished\n")
