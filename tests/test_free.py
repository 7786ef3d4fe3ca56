"""FREE-mode waveform reader"""

from pathlib import Path

import numpy as np
import pytest

from sawvern.free import COLUMNS, read_free_run
from sawvern.waveforms import WaveformError

VDD = 1.8
HALF = VDD / 2
RAMP = 0.02
CASES = Path(__file__).parent / "cases"
FREE_RISE = 10.3
FREE_FALL = 170.3


def level(times, toggles, initial):
    """A level that toggles in the middle of a 20 ps ramp at each time, in ns."""
    points, values = [0.0], [initial]
    for time in sorted(toggles):
        points += [time - RAMP / 2, time + RAMP / 2]
        values += [values[-1], VDD - values[-1]]
    points.append(times[-1])
    values.append(values[-1])
    return np.interp(times, points, values)


def ring_zero(launch, period, stop):
    """Node 0 rests high, falls at the launch and is forced high again at the stop."""
    toggles = list(np.arange(launch, stop, period / 2))
    if len(toggles) % 2:
        toggles.append(stop + 0.2)
    return toggles


def write_run(path, **changes):
    times = np.arange(0.0, 200.0, 0.005)
    toggles = {
        "v(free)": ([FREE_RISE, FREE_FALL], 0.0),
        "v(ready)": ([FREE_RISE + 0.3, 172.5], VDD),
        "v(done)": ([], 0.0),
        "v(valid)": ([], 0.0),
        "v(xdut.fire)": ([], 0.0),
        "v(xdut.xcore.s0)": (ring_zero(10.5, 1.9, FREE_FALL + 0.15), VDD),
        "v(xdut.xcore.f0)": (ring_zero(10.5, 1.75, FREE_FALL + 0.15), VDD),
        "v(xdut.launch_s)": ([10.4, FREE_FALL + 0.1], 0.0),
        "v(xdut.launch_f)": ([10.403, FREE_FALL + 0.1], 0.0),
    }
    toggles.update(changes)
    columns = [name for name in COLUMNS if name in toggles]
    data = np.column_stack([times * 1e-9] + [level(times, *toggles[name]) for name in columns])
    np.savetxt(path, data, header="time " + " ".join(columns), comments="")
    return path


def test_counts_and_periods_of_known_rings(tmp_path):
    run = read_free_run(write_run(tmp_path / "free.txt"), HALF)
    print(f"free: {run.count('slow')} slow and {run.count('fast')} fast rises")
    assert (run.free_rise, run.free_fall) == (pytest.approx(FREE_RISE), pytest.approx(FREE_FALL))
    # rises at 11.45 + 1.9 k and 11.375 + 1.75 k before 170.3 ns; falls would give 85 and 92
    assert run.count("slow") == 84
    assert run.count("fast") == 91
    assert run.period("slow") == pytest.approx(1.9, abs=1e-6)
    assert run.period("fast") == pytest.approx(1.75, abs=1e-6)


def test_rings_are_read_from_their_own_columns(tmp_path):
    path = write_run(tmp_path / "free.txt", **{
        "v(xdut.xcore.s0)": (ring_zero(10.5, 1.75, FREE_FALL + 0.15), VDD),
        "v(xdut.xcore.f0)": (ring_zero(10.5, 1.9, FREE_FALL + 0.15), VDD)})
    run = read_free_run(path, HALF)
    assert run.period("slow") == pytest.approx(1.75, abs=1e-6)
    assert run.period("fast") == pytest.approx(1.9, abs=1e-6)


def test_only_rises_while_free_is_high_count(tmp_path):
    path = write_run(tmp_path / "free.txt", **{
        "v(done)": ([5.0, 10.0, 50.0, 55.0, 175.0, 180.0], 0.0),
        "v(valid)": ([3.0, FREE_RISE + 0.3], 0.0),
        "v(xdut.fire)": ([60.0, 60.5, 61.0, 61.5], 0.0)})
    run = read_free_run(path, HALF)
    print(f"free: rises {run.rises}")
    assert run.rises == {"DONE": 1, "VALID": 0, "FIRE": 2}


def test_ready_low_in_free_and_back_after(tmp_path):
    run = read_free_run(write_run(tmp_path / "free.txt"), HALF)
    assert run.ready_peak < 0.01
    assert run.ready_back == pytest.approx(172.5, abs=1e-6)


def test_ready_that_falls_late_is_seen(tmp_path):
    path = write_run(tmp_path / "free.txt", **{"v(ready)": ([FREE_RISE + 1.7, 172.5], VDD)})
    assert read_free_run(path, HALF).ready_peak == pytest.approx(VDD)


def test_ready_that_never_returns(tmp_path):
    path = write_run(tmp_path / "free.txt", **{"v(ready)": ([FREE_RISE + 0.3], VDD)})
    assert read_free_run(path, HALF).ready_back is None


def test_launch_skew_sign(tmp_path):
    run = read_free_run(write_run(tmp_path / "free.txt"), HALF)
    assert run.launch_skew == pytest.approx(0.003, abs=1e-6)
    path = write_run(tmp_path / "swapped.txt", **{"v(xdut.launch_s)": ([10.403, FREE_FALL + 0.1], 0.0),
                                                  "v(xdut.launch_f)": ([10.4, FREE_FALL + 0.1], 0.0)})
    assert read_free_run(path, HALF).launch_skew == pytest.approx(-0.003, abs=1e-6)


def test_too_few_laps_to_time(tmp_path):
    path = write_run(tmp_path / "free.txt", **{"v(xdut.xcore.f0)": ([10.5, 11.4, 12.3, 13.2], VDD)})
    run = read_free_run(path, HALF)
    assert run.count("fast") == 2
    with pytest.raises(WaveformError):
        run.period("fast")


def test_launch_missing_fails(tmp_path):
    path = write_run(tmp_path / "free.txt", **{"v(xdut.launch_f)": ([], 0.0)})
    with pytest.raises(WaveformError):
        read_free_run(path, HALF)


@pytest.mark.parametrize("name", ["free_no_fast_ring.txt", "free_stays_high.txt"])
def test_incomplete_runs_fail(name):
    with pytest.raises(WaveformError):
        read_free_run(CASES / name, HALF)


def test_garbled_run_fails():
    with pytest.raises((WaveformError, ValueError)):
        read_free_run(CASES / "free_garbled.txt", HALF)


def test_missing_file_fails(tmp_path):
    with pytest.raises(OSError):
        read_free_run(tmp_path / "absent.txt", HALF)
