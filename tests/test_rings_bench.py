"""Fixed-code ring periods and trim-band steps"""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import rings  # noqa: E402
from sawvern.decoder import DecodeError  # noqa: E402
from sawvern.spice import SimulationError, parse_measures  # noqa: E402

CASE = Path(__file__).resolve().parent / "cases" / "rings_code0.log"


def case_values(text=None):
    return parse_measures(CASE.read_text() if text is None else text, rings.MEASURES)


def counted(table):
    """lsb(code) from a table, recording every code asked for."""
    asked = []

    def lsb(code):
        asked.append(code)
        return table[code]
    return lsb, asked


def test_known_periods_from_log():
    # four laps of 2.352 ns and 2.212 ns
    calibration = rings.figures(case_values())
    print(f"T_S {calibration.slow_period} ns, T_F {calibration.fast_period} ns")
    assert calibration.slow_period == pytest.approx(2.352, abs=1e-9)
    assert calibration.fast_period == pytest.approx(2.212, abs=1e-9)
    assert calibration.lsb * 1e3 == pytest.approx(20.0, abs=1e-6)


def test_controls_time_the_laps_figures_divide_by():
    lines = rings.controls(1.8)
    assert "meas tran slow_a when v(xcore.s0)=0.9 rise=2" in lines
    assert f"meas tran slow_b when v(xcore.s0)=0.9 rise={2 + rings.LAPS}" in lines
    assert f"meas tran fast_b when v(xcore.f0)=0.9 rise={2 + rings.LAPS}" in lines


def test_report_prints_figures(capsys):
    rings.report(0, rings.figures(case_values()))
    out = capsys.readouterr().out
    assert "lsb_code0_ps = 20.000" in out
    assert "slow_period_code0_ns = 2.35200" in out


def test_swapped_rings_fail():
    text = CASE.read_text().replace("slow_", "tmp_").replace("fast_", "slow_").replace("tmp_", "fast_")
    with pytest.raises(DecodeError):
        rings.figures(case_values(text))


@pytest.mark.parametrize("edit", [lambda t: t.replace("slow_b", "slow_x"),
                                  lambda t: t.replace("=  1.340800e-08", "= failed"),
                                  lambda t: ""])
def test_missing_or_failed_measure_fails(edit):
    with pytest.raises(SimulationError):
        rings.figures(case_values(edit(CASE.read_text())))


@pytest.mark.parametrize("wide", [9, 14])
def test_band_steps_find_the_largest_at_either_end(wide):
    # 1 ps a code from 8 ps, with one step of 1.9 ps after code 9 or code 14
    table = [8.0 + code + (0.9 if code > wide else 0.0) for code in range(32)]
    lsb, asked = counted(table)
    steps = rings.band_steps(lsb)
    print(f"steps {steps}")
    # code 8 gives 16 ps, so the first counted step is 8 to 9; code 16 is the first at 24 ps or over
    assert [code for code, _ in steps] == list(range(8, 16))
    assert max(step for _, step in steps) == pytest.approx(1.9)
    assert dict(steps)[wide] == pytest.approx(1.9)
    assert asked[:2] == [31, 0]


def test_band_from_code_zero_counts_its_first_step():
    table = [17.0 + 2.5 * code for code in range(32)]
    steps = rings.band_steps(counted(table)[0])
    assert steps == [(0, pytest.approx(2.5)), (1, pytest.approx(2.5)), (2, pytest.approx(2.5))]


def test_band_steps_show_a_falling_code():
    table = [8.0 + code for code in range(32)]
    table[12] = table[11] - 0.5
    steps = dict(rings.band_steps(counted(table)[0]))
    assert min(steps.values()) == pytest.approx(-0.5)
    assert steps[11] == pytest.approx(-0.5)


@pytest.mark.parametrize("table", [[10.0 + 0.1 * code for code in range(32)], [25.0 + code for code in range(32)]])
def test_band_out_of_reach_fails(table):
    with pytest.raises(SimulationError):
        rings.band_steps(counted(table)[0])
