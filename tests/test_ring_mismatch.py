"""Ring mismatch log reader and comparison errors"""

import re
import shutil
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))

import ring_mismatch  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
HAND_LOG = CASES / "ring_mismatch_tt_seed1.log"


def stage_log(slow, fast, lsb):
    """Log of one seed from (rise, fall) pairs in ps, with the periods summed from the stages."""
    lines = ["mismatch: code 12, laps 3 to 6 at every node"]
    for ring, stages in (("s", slow), ("f", fast)):
        for stage, (rise, fall) in enumerate(stages):
            lines.append(f"STAGE {ring} {stage} {rise} {fall} {(rise + fall) / 2}")
    period_slow = sum(rise + fall for rise, fall in slow)
    period_fast = sum(rise + fall for rise, fall in fast)
    lines.append(f"PERIOD {period_slow} {period_fast} {lsb}")
    lines.append("mismatch: PASS")
    return "\n".join(lines) + "\n"


def seed_two(scale):
    """Fast stage 4 fall and stage 5 rise longer by 6 ps times scale, fast stage 0 fall and stage 2 rise shorter."""
    shift = 6 * scale
    fast = [[65, 75] for _ in range(7)]
    fast[4][1] += shift
    fast[5][0] += shift
    fast[0][1] -= shift
    fast[2][0] -= shift
    return stage_log([(75, 85)] * 7, fast, 20)


def write_seed(folder, seed, log, code=12):
    (folder / f"ring_mismatch_tt_seed{seed}.sp").write_text(f"* deck\n.param code={code}\n.end\n")
    (folder / f"ring_mismatch_tt_seed{seed}.log").write_text(log)


def test_reads_the_hand_written_log(tmp_path):
    print("mismatch: reading the hand-written seed 1 log")
    write_seed(tmp_path, 1, HAND_LOG.read_text())
    found = ring_mismatch.sample("tt", 12, 1, tmp_path, reuse=True)
    assert found is not None
    assert len(found["stages"]) == 14
    assert found["stages"][("s", 2)] == (75.0, 90.0, 82.5)
    assert found["stages"][("s", 3)] == (80.0, 85.0, 82.5)
    assert found["stages"][("f", 6)] == (65.0, 75.0, 70.0)
    assert found["period"] == (1120.0, 980.0, 20.0)


@pytest.mark.parametrize("damage", ["drop stage", "no pass", "garbled period", "fail line"])
def test_damaged_log_is_refused(tmp_path, damage):
    print(f"mismatch: damaged log, {damage}")
    text = HAND_LOG.read_text()
    if damage == "drop stage":
        text = text.replace("STAGE f 3 65 75 70\n", "")
    elif damage == "no pass":
        text = text.replace("mismatch: PASS\n", "")
    elif damage == "garbled period":
        text = text.replace("PERIOD 1120 980 20", "PERIOD 1120 980 nan")
    else:
        text = text.replace("mismatch: PASS", "mismatch: FAIL 1 errors")
    write_seed(tmp_path, 1, text)
    assert ring_mismatch.sample("tt", 12, 1, tmp_path, reuse=True) is None


def test_log_of_another_code_is_refused(tmp_path):
    print("mismatch: earlier run at code 11, asked for code 12")
    write_seed(tmp_path, 1, HAND_LOG.read_text(), code=11)
    assert ring_mismatch.sample("tt", 12, 1, tmp_path, reuse=True) is None


def test_missing_logs_exit_non_zero(tmp_path, monkeypatch):
    print("mismatch: reuse with no logs in the run folder")
    monkeypatch.setattr(sys, "argv", ["ring_mismatch.py", "tt", "--seeds", "2", "--reuse", "--run", str(tmp_path)])
    with pytest.raises(SystemExit) as stop:
        ring_mismatch.main()
    assert stop.value.code not in (0, None)


def report_of(tmp_path, capsys, scale):
    write_seed(tmp_path, 1, HAND_LOG.read_text())
    write_seed(tmp_path, 2, seed_two(scale))
    samples = {seed: ring_mismatch.sample("tt", 12, seed, tmp_path, reuse=True) for seed in (1, 2)}
    assert all(samples.values())
    capsys.readouterr()
    ring_mismatch.report("tt", 12, samples, tmp_path)
    return capsys.readouterr().out


def error_line(text):
    found = re.search(r"over (\d+) comparisons: sigma (\S+) LSB, largest (\S+) LSB", text)
    assert found, text
    return int(found[1]), float(found[2]), float(found[3])


# Seed 1 gains 10 ps at comparison 3 (slow fall 2 and rise 3) and loses 5 ps at comparisons 6 and 0 (slow stage 6),
# so its errors are +0.5 and twice -0.25 LSB. Seed 2 moves comparison 5 by -12 ps times the scale on the fast side
# and comparisons 1 and 2 by +6 ps times the scale.
@pytest.mark.parametrize("scale, largest, sigma", [
    (1.0, -0.6, 0.2653),
    (-1.0, 0.6, 0.2653),
    (0.5, 0.5, 0.1981),
])
def test_comparison_errors(tmp_path, capsys, scale, largest, sigma):
    print(f"mismatch: seed 2 scale {scale}, expecting largest {largest:+.3f} LSB")
    text = report_of(tmp_path, capsys, scale)
    count, found_sigma, found_largest = error_line(text)
    assert count == 14
    assert found_largest == pytest.approx(largest, abs=1e-3)
    assert found_sigma == pytest.approx(sigma, abs=1e-3)


def test_stage_sigma_and_table(tmp_path, capsys):
    print("mismatch: stage sigma over two seeds")
    text = report_of(tmp_path, capsys, 1.0)

    # check slow stage 3, rise 80 and 75 ps over the two seeds
    row = re.search(r"^s3\s+mean\s+(\S+)\s+(\S+)\s+(\S+)\s+sigma\s+(\S+)\s+(\S+)\s+(\S+)", text, re.M)
    assert row, text
    assert [float(value) for value in row.groups()] == pytest.approx([77.5, 85.0, 81.25, 3.54, 0.0, 1.77], abs=0.01)

    # check fast stage 4, fall 81 and 75 ps
    row = re.search(r"^f4\s+mean\s+(\S+)\s+(\S+)\s+(\S+)\s+sigma\s+(\S+)\s+(\S+)\s+(\S+)", text, re.M)
    assert [float(value) for value in row.groups()] == pytest.approx([65.0, 78.0, 71.5, 0.0, 4.24, 2.12], abs=0.01)

    # check the table written for seed 1
    table = (tmp_path / "ring_mismatch_tt.csv").read_text().splitlines()
    assert table[0] == "seed,ring,stage,rise_ps,fall_ps,mean_ps"
    assert "1,s,3,80.000,85.000,82.500" in table
    assert "1,period,,1120.00,980.00,20.000" in table


def test_swapped_edges_change_the_answer(tmp_path, capsys):
    print("mismatch: fall of stage 2 and rise of stage 3 belong to comparison 3")
    slow = [(75, 85)] * 7
    slow[2] = (75, 95)
    slow[3] = (85, 85)
    slow[5] = (65, 75)
    write_seed(tmp_path, 1, stage_log(slow, [(65, 75)] * 7, 20))
    write_seed(tmp_path, 2, stage_log([(75, 85)] * 7, [(65, 75)] * 7, 20))
    samples = {seed: ring_mismatch.sample("tt", 12, seed, tmp_path, reuse=True) for seed in (1, 2)}
    capsys.readouterr()
    ring_mismatch.report("tt", 12, samples, tmp_path)

    # Pairing the edges of one stage, or rise k-1 with fall k, would split the 20 ps over two comparisons.
    _, _, largest = error_line(capsys.readouterr().out)
    assert largest == pytest.approx(1.0, abs=1e-3)
