"""Trim sweep and crossed-corner verdicts"""

import math
import sys
from pathlib import Path
from types import SimpleNamespace

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))

import crossed  # noqa: E402
import ring_trim  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
NAN = float("nan")


def trim_rows(lsb, fast=980.0):
    """Sweep rows (code, VBN, T_S, T_F, LSB) with the given LSB per code."""
    return [(code, 1.7 - 0.025 * code, fast + 7 * value, fast, value) for code, value in enumerate(lsb)]


def even_lsb():
    """LSB of 10 to 41 ps in 1 ps steps, so codes 6 to 14 lie in the band and code 10 gives 20 ps."""
    return [10.0 + code for code in range(32)]


def write_trim_csv(folder, corner, lsb, fast=980.0):
    lines = ["code,VBN_V,T_S_ps,T_F_ps,LSB_ps"]
    lines += [f"{code},{vbn:.4f},{slow:.1f},{period:.1f},{value:.2f}"
              for code, vbn, slow, period, value in trim_rows(lsb, fast)]
    (folder / f"ring_trim_{corner}.csv").write_text("\n".join(lines) + "\n")


# trim sweep verdict

def test_even_sweep_passes():
    print("trim: 1 ps steps from 10 to 41 ps")
    found = ring_trim.summary(trim_rows(even_lsb()))
    assert found["pass"] and found["span"] and found["monotonic"]
    assert found["inside"] == (6, 14)
    assert found["nearest"] == 10
    assert found["max_step"] == pytest.approx(1.0)
    assert found["unmeasured"] == []


@pytest.mark.parametrize("first, second, largest, code", [(1.8, 2.3, 2.3, 12), (2.3, 1.8, 2.3, 8)])
def test_largest_step_in_either_order(first, second, largest, code):
    print(f"trim: steps {first} ps at code 8 and {second} ps at code 12")
    lsb = even_lsb()
    for index in range(9, 32):
        lsb[index] += first - 1.0
    for index in range(13, 32):
        lsb[index] += second - 1.0
    found = ring_trim.summary(trim_rows(lsb))
    assert found["max_step"] == pytest.approx(largest)
    assert found["step_codes"] == code
    assert not found["pass"]


def test_step_limit_is_inclusive():
    print("trim: a 2.0 ps step passes, 2.01 ps misses")
    lsb = even_lsb()
    for index in range(11, 32):
        lsb[index] += 1.0
    assert ring_trim.summary(trim_rows(lsb))["pass"]
    lsb = [value + 0.01 if code >= 11 else value for code, value in enumerate(lsb)]
    assert not ring_trim.summary(trim_rows(lsb))["pass"]


def test_only_steps_touching_the_band_count():
    print("trim: 3 ps steps below and above the band, 1.5 ps at its edge")
    lsb = [4.0, 7.0, 10.0, 13.0, 15.0] + [16.5 + code for code in range(8)] + [24.5 + 3 * code for code in range(19)]
    found = ring_trim.summary(trim_rows(lsb))
    assert found["max_step"] == pytest.approx(1.5)
    assert found["step_codes"] == 4
    assert found["pass"]

    # a step into the band from below counts
    entering = list(lsb)
    entering[4] = 13.5
    found = ring_trim.summary(trim_rows(entering))
    assert found["max_step"] == pytest.approx(3.0) and found["step_codes"] == 4 and not found["pass"]

    # a step out of the band at the top counts
    leaving = list(lsb)
    leaving[13] = 26.5
    found = ring_trim.summary(trim_rows(leaving))
    assert found["max_step"] == pytest.approx(3.0) and found["step_codes"] == 12 and not found["pass"]

    # a step that starts at 24 ps is above the band
    above = list(lsb)
    above[13] = 24.0
    found = ring_trim.summary(trim_rows(above))
    assert found["max_step"] == pytest.approx(1.5) and found["pass"]


def test_span_and_order_misses():
    print("trim: band not spanned, then a code that falls")
    assert not ring_trim.summary(trim_rows([17.0 + 0.5 * code for code in range(32)]))["span_low"]
    assert not ring_trim.summary(trim_rows([0.2 * code for code in range(32)]))["span_high"]
    lsb = even_lsb()
    lsb[20] = lsb[19] - 0.1
    found = ring_trim.summary(trim_rows(lsb))
    assert not found["monotonic"] and not found["pass"]


def test_codes_without_figure():
    print("trim: no figure at code 5, then at code 30")
    lsb = even_lsb()
    lsb[5] = NAN
    found = ring_trim.summary(trim_rows(lsb))
    assert found["unmeasured"] == [5] and not found["pass"]
    lsb = even_lsb()
    lsb[30] = NAN
    assert ring_trim.summary(trim_rows(lsb))["pass"]


def test_short_sweep_raises():
    print("trim: 31 codes")
    with pytest.raises(IndexError):
        ring_trim.summary(trim_rows(even_lsb()[:31]))


def fake_sweep(monkeypatch, tmp_path, output):
    monkeypatch.setattr(ring_trim, "corner_deck", lambda corner, folder: folder / f"ring_trim_{corner}.sp")
    monkeypatch.setattr(ring_trim.subprocess, "run", lambda *args, **kwargs: SimpleNamespace(stdout=output, stderr=""))
    return ring_trim.sweep("sf_cold", tmp_path)


def test_sweep_reads_result_lines(monkeypatch, tmp_path):
    print("trim: RESULT lines of 32 codes, code 31 failed")
    lines = ["ngspice banner", "RESULT 0 1.6875 1050.5 971.2 11.33"]
    lines += [f"RESULT {code} 1.6 1100 970 {10 + code}" for code in range(1, 31)]
    lines.append("RESULT 31 0.92 failed failed failed")
    rows = fake_sweep(monkeypatch, tmp_path, "\n".join(lines))
    assert rows[0] == (0, 1.6875, 1050.5, 971.2, 11.33)
    assert rows[30][4] == 40.0
    assert rows[31][0] == 31 and math.isnan(rows[31][4])


def test_sweep_with_missing_codes_exits(monkeypatch, tmp_path):
    print("trim: 31 RESULT lines")
    lines = [f"RESULT {code} 1.6 1100 970 {10 + code}" for code in range(31)]
    with pytest.raises(SystemExit) as stop:
        fake_sweep(monkeypatch, tmp_path, "\n".join(lines))
    assert stop.value.code not in (0, None)


def test_sweep_with_garbled_value_raises(monkeypatch, tmp_path):
    print("trim: garbled LSB")
    lines = [f"RESULT {code} 1.6 1100 970 {10 + code}" for code in range(32)]
    lines[7] = "RESULT 7 1.6 1100 970 17.0e"
    with pytest.raises(ValueError):
        fake_sweep(monkeypatch, tmp_path, "\n".join(lines))


# tap timing for the logic benches

@pytest.mark.parametrize("fast, delay", [(974.0, 60), (980.0, 65), (1050.0, 70)])
def test_tap_delay_under_the_ring(tmp_path, fast, delay):
    print(f"crossed: T_F {fast} ps gives taps of {delay} ps")
    write_trim_csv(tmp_path, "sf_cold", even_lsb(), fast)
    found, measured = crossed.fast_stage_delay("sf_cold", tmp_path)
    assert found == delay
    assert measured == pytest.approx(fast / 14)


def test_tap_delay_skips_codes_without_figure(tmp_path):
    print("crossed: T_F missing at one code")
    write_trim_csv(tmp_path, "sf_cold", even_lsb(), 974.0)
    path = tmp_path / "ring_trim_sf_cold.csv"
    path.write_text(path.read_text().replace(",974.0,15.00", ",nan,15.00"))
    assert crossed.fast_stage_delay("sf_cold", tmp_path) == (60, pytest.approx(974.0 / 14))


def test_tap_delay_without_sweep_exits(tmp_path):
    print("crossed: no ring sweep")
    with pytest.raises(SystemExit):
        crossed.fast_stage_delay("sf_cold", tmp_path)
    (tmp_path / "ring_trim_sf_cold.csv").write_text("code,VBN_V,T_S_ps,T_F_ps,LSB_ps\n0,1.6,nan,nan,nan\n")
    with pytest.raises(SystemExit):
        crossed.fast_stage_delay("sf_cold", tmp_path)


# ring table

def test_ring_table_verdicts(tmp_path):
    print("crossed: ring tables, one even and one with a 2.5 ps step")
    write_trim_csv(tmp_path, "sf_cold", even_lsb())
    found = crossed.read_rings("sf_cold", tmp_path)
    assert found["budget"] and found["bench"]
    assert found["figures"]["t_f/ps"] == "70.0"
    assert found["figures"]["codes 16..24 ps"] == "6..14"
    assert found["figures"]["20 ps at"] == "10 (20.0)"
    lsb = [value + 1.5 if code >= 11 else value for code, value in enumerate(even_lsb())]
    write_trim_csv(tmp_path, "fs_cold", lsb)
    found = crossed.read_rings("fs_cold", tmp_path)
    assert not found["budget"]
    assert found["figures"]["max step/ps"] == "2.50 (10-11)"


def test_ring_table_missing_or_short(tmp_path):
    print("crossed: ring table missing, then 31 codes, then garbled")
    assert "error" in crossed.read_rings("sf_cold", tmp_path)
    write_trim_csv(tmp_path, "sf_cold", even_lsb()[:31])
    assert "error" in crossed.read_rings("sf_cold", tmp_path)
    path = tmp_path / "ring_trim_sf_cold.csv"
    write_trim_csv(tmp_path, "sf_cold", even_lsb())
    path.write_text(path.read_text().replace("\n3,", "\nthree,"))
    with pytest.raises(ValueError):
        crossed.read_rings("sf_cold", tmp_path)


# logic bench logs

def bench(monkeypatch, tmp_path, log):
    """Point the runners at a written log instead of ngspice."""
    write_trim_csv(tmp_path, "sf_cold", even_lsb(), 974.0)
    monkeypatch.setattr(crossed, "wrapped_deck", lambda *args: "")
    monkeypatch.setattr(crossed, "full_deck", lambda *args: "")
    monkeypatch.setattr(crossed, "simulate", lambda *args: log)


def detect_log(latency, setup, hold, verdict="PASS"):
    lines = ["detect: coincidence flop setup 1.05e-10 s, clock-to-Q 3.1e-10 s"]
    for index, (comparisons, margin, after) in enumerate(zip(latency, setup, hold)):
        lines.append(f"detect: interval {index}e-09 s, expecting comparison 5 at node 4")
        lines.append(f"detect: position 4, latency {comparisons * 120e-12:.5e} s or {comparisons} comparisons, "
                     f"QARM 2.25e-10 s after FIRE")
        lines.append(f"detect: coincidence flop data 3.9e-10 s before its clock, setup margin {margin:.5e} s, "
                     f"data holds {after:.5e} s after the clock")
        lines.append(f"detect: interval {index}e-09 s, FIRE at comparison 5, position 4")
    lines.append(f"detect: {verdict}")
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize("latency", [(11.63, 11.59, 12.02, 11.66), (12.02, 11.66, 11.63, 11.59)])
def test_detect_spans_and_worst_margins(monkeypatch, tmp_path, latency):
    print(f"crossed: detect latencies {latency}")
    setup = (518e-12, 208e-12, 287e-12, 262e-12) if latency[0] < 12 else (262e-12, 287e-12, 208e-12, 518e-12)
    hold = (423e-12, 415e-12, 297e-12, 442e-12) if latency[0] < 12 else (442e-12, 297e-12, 415e-12, 423e-12)
    bench(monkeypatch, tmp_path, detect_log(latency, setup, hold))
    found = crossed.run_detect("sf_cold", tmp_path)
    assert found["bench"] and found["budget"]
    assert found["latency"] == (11.59, 12.02)
    assert found["figures"]["latency/comparisons"] == "11.59 to 12.02"
    assert found["figures"]["setup margin/ps"] == "208"
    assert found["figures"]["hold after clock/ps"] == "297"
    assert found["figures"]["FIRE as expected"] == "4 of 4"
    assert found["figures"]["t_f/ps (ring)"] == "60 (69.6)"


def test_detect_negative_margin_misses(monkeypatch, tmp_path):
    print("crossed: detect PASS line with a negative setup margin")
    bench(monkeypatch, tmp_path, detect_log((11.6,) * 4, (300e-12, -5e-12, 300e-12, 300e-12), (400e-12,) * 4))
    assert not crossed.run_detect("sf_cold", tmp_path)["budget"]


def test_detect_fail_line_misses(monkeypatch, tmp_path):
    print("crossed: detect FAIL line")
    log = detect_log((11.6,) * 4, (300e-12,) * 4, (400e-12,) * 4, verdict="FAIL 1 errors")
    bench(monkeypatch, tmp_path, log)
    found = crossed.run_detect("sf_cold", tmp_path)
    assert not found["bench"] and found["figures"]["bench"] == "FAIL"


def test_detect_short_log_is_an_error(monkeypatch, tmp_path):
    print("crossed: detect log cut after three intervals")
    log = detect_log((11.6,) * 4, (300e-12,) * 4, (400e-12,) * 4)
    cut = log.split("detect: interval 3e-09")[0] + "detect: PASS\n"
    bench(monkeypatch, tmp_path, cut)
    assert "error" in crossed.run_detect("sf_cold", tmp_path)
    bench(monkeypatch, tmp_path, "Error: incomplete or empty netlist\n")
    assert "error" in crossed.run_detect("sf_cold", tmp_path)


def laps_log(margin, verdict="PASS"):
    return (CASES / "laps_sf_cold.log").read_text().replace("MARGIN", str(margin)).replace("VERDICT", verdict)


def test_laps_margin(monkeypatch, tmp_path):
    print("crossed: laps margin 0.498, then 0.12")
    bench(monkeypatch, tmp_path, laps_log(0.498))
    found = crossed.run_laps("sf_cold", tmp_path)
    assert found["bench"] and found["budget"]
    assert found["figures"]["margin"] == "49.8%"
    assert found["figures"]["counts NF_R NF_F NS_R NS_F"] == "0 1 56 56"
    assert found["figures"]["expected"] == "0 1 55 56"
    assert found["figures"]["T_F/ns"] == "0.84"
    bench(monkeypatch, tmp_path, laps_log(0.12, "FAIL 1 errors"))
    found = crossed.run_laps("sf_cold", tmp_path)
    assert not found["budget"] and not found["bench"]


def test_laps_missing_line_is_an_error(monkeypatch, tmp_path):
    print("crossed: laps log without its counts")
    log = "\n".join(line for line in laps_log(0.498).splitlines() if "counts" not in line)
    bench(monkeypatch, tmp_path, log)
    assert "error" in crossed.run_laps("sf_cold", tmp_path)


def dac_log(vbn, current):
    lines = ["code  VBN/V  VBN/VDD  I_string/uA"]
    lines += [f"{code} {value} {amps}" for code, (value, amps) in enumerate(zip(vbn, current))]
    return "\n".join(lines) + "\n"


def test_dac_current_and_order(monkeypatch, tmp_path):
    print("crossed: DAC string current 11.3 uA, then 40.5 uA, then a rising code")
    vbn = [1.6875 - 0.0247 * code for code in range(32)]
    current = [11.3 - 0.01 * code for code in range(32)]
    bench(monkeypatch, tmp_path, dac_log(vbn, current))
    found = crossed.run_dac("sf_cold", tmp_path)
    assert found["bench"] and found["budget"]
    assert found["figures"]["string current/uA"] == "11.3"
    current[17] = 40.5
    bench(monkeypatch, tmp_path, dac_log(vbn, current))
    assert not crossed.run_dac("sf_cold", tmp_path)["budget"]
    current[17] = 11.0
    vbn[9] = vbn[8] + 0.001
    bench(monkeypatch, tmp_path, dac_log(vbn, current))
    assert not crossed.run_dac("sf_cold", tmp_path)["bench"]
    bench(monkeypatch, tmp_path, dac_log(vbn[:31], current[:31]))
    assert "error" in crossed.run_dac("sf_cold", tmp_path)


def control_log(ready, ready_third, idle, busy):
    names = {"fire_to_done_edges": 3, "fire_to_ready_edges": ready, "fire3_to_ready_edges": ready_third,
             "launch_to_done_edges": 9, "valid1": 1, "valid2": 0, "idle_power": idle, "busy_power": busy}
    return "\n".join(f"{name} = {value}" for name, value in names.items()) + "\ncontrol: PASS\n"


@pytest.mark.parametrize("ready, ready_third, passed", [(5, 5, True), (6, 5, False), (5, 6, False)])
def test_control_cycles(monkeypatch, tmp_path, ready, ready_third, passed):
    print(f"crossed: control READY after {ready} and {ready_third} edges")
    bench(monkeypatch, tmp_path, control_log(ready, ready_third, 5.73e-05, 8.07e-05))
    assert crossed.run_control("sf_cold", tmp_path)["budget"] == passed


@pytest.mark.parametrize("idle, busy", [(3.1e-4, 8.0e-5), (8.0e-5, 3.1e-4)])
def test_control_power(monkeypatch, tmp_path, idle, busy):
    print(f"crossed: control power {idle} and {busy} W")
    bench(monkeypatch, tmp_path, control_log(5, 5, idle, busy))
    assert not crossed.run_control("sf_cold", tmp_path)["budget"]


def test_control_missing_figure_is_an_error(monkeypatch, tmp_path):
    print("crossed: control log without busy_power")
    log = control_log(5, 5, 5.73e-05, 8.07e-05).replace("busy_power = 8.07e-05\n", "")
    bench(monkeypatch, tmp_path, log)
    assert "error" in crossed.run_control("sf_cold", tmp_path)


# exit status

def run_main(monkeypatch, tmp_path, found, corners=("sf_cold",)):
    calls = []

    def runner(corner, folder):
        calls.append(corner)
        return found

    monkeypatch.setitem(crossed.RUNNERS, "detect", runner)
    monkeypatch.setattr(sys, "argv", ["crossed.py", "--block", "detect", "--run", str(tmp_path),
                                      "--corner", *corners])
    crossed.main()
    return calls


def test_main_passes_quietly(monkeypatch, tmp_path):
    print("crossed: every figure within budget")
    found = {"figures": {}, "bench": True, "budget": True, "latency": (11.6, 12.0)}
    assert run_main(monkeypatch, tmp_path, found) == ["sf_cold"]


@pytest.mark.parametrize("found", [
    {"figures": {}, "bench": True, "budget": False},
    {"figures": {}, "bench": False, "budget": True},
    {"error": "a detect figure is missing from the log"},
])
def test_main_exits_on_a_miss(monkeypatch, tmp_path, found):
    print(f"crossed: runner returns {found}")
    with pytest.raises(SystemExit) as stop:
        run_main(monkeypatch, tmp_path, found)
    assert stop.value.code not in (0, None)


def test_main_skips_passive_crossings_of_logic(monkeypatch, tmp_path):
    print("crossed: detect at ff_rchigh_cold is the ff_cold netlist")
    found = {"figures": {}, "bench": True, "budget": True}
    assert crossed.same_as_locked("ff_rchigh_cold") == "ff_cold"
    assert crossed.same_as_locked("ss_rclow_hot") == "ss_hot"
    assert crossed.same_as_locked("sf_cold") is None
    assert run_main(monkeypatch, tmp_path, found, ("ff_rchigh_cold", "fs_cold")) == ["fs_cold"]


def test_main_refuses_unknown_corner(monkeypatch, tmp_path):
    print("crossed: corner nokit_cold")
    with pytest.raises(SystemExit) as stop:
        run_main(monkeypatch, tmp_path, {"figures": {}, "bench": True, "budget": True}, ("nokit_cold",))
    assert stop.value.code not in (0, None)
