#!/usr/bin/env python3
"""Qualifier launch offset against interval, order threshold and runt START, at the block corners."""

import argparse
import json
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from corners import LOCKED, ROOM, table

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches" / "blocks"
RUN_DIR = ROOT / "build" / "qualifier_sweep"

# the locked and the room-temperature corners of tools/corners.py; the bench takes the model
# section, supply and temperature
CORNERS = table(LOCKED + ROOM)
# t_0 must stay within this band from 0.1 ns to 5 ns
T0_BAND_PS = 2.0
# 30 ps below the shortest interval, for mismatch and the order mutex's settling
THRESHOLD_PS = (0.0, 70.0)


def fields(line):
    return {key: float(value) for key, value in re.findall(r"(\w+)=(-?[\d.]+(?:[eE][-+]?\d+)?)", line)}


def run_deck(name, text):
    """Write a deck into the run folder, run ngspice on it and return its log."""
    RUN_DIR.mkdir(parents=True, exist_ok=True)
    deck = RUN_DIR / f"{name}.sp"
    log = RUN_DIR / f"{name}.log"
    deck.write_text(text)
    print(f"running {deck.name}", flush=True)
    with log.open("w") as stream:
        result = subprocess.run(["ngspice", "-b", str(deck)], cwd=RUN_DIR,
                                stdout=stream, stderr=subprocess.STDOUT, text=True)
    if result.returncode != 0:
        raise SystemExit(f"{name}: ngspice exited with {result.returncode}, see {log}")
    print(f"finished {deck.name}", flush=True)
    return log.read_text()


def corner_deck(bench, corner):
    """Return the bench text set to one corner, with absolute includes."""
    section, supply, temp, _ = CORNERS[corner]
    text = (BENCHES / bench).read_text()
    text, n_lib = re.subn(r"^\.lib (\S+) tt$", rf".lib \1 {section}", text, flags=re.M)
    text, n_par = re.subn(r"^\.param vsupply=1\.8 tfast=60p$", f".param vsupply={supply} tfast=60p", text, flags=re.M)
    text, n_temp = re.subn(r"^\.temp 27$", f".temp {temp}", text, flags=re.M)
    text = text.replace(".include ../../circuits/", f".include {ROOT}/circuits/")
    if (n_lib, n_par, n_temp) != (1, 1, 1):
        raise SystemExit(f"{bench}: corner lines not found ({n_lib}, {n_par}, {n_temp})")
    return text


def parse(log, supply):
    """Check every measure of a qualifier log and return points, threshold and problems."""
    points, problems = [], []
    for line in log.splitlines():
        if not line.startswith("POINT "):
            continue
        p = fields(line)
        label = f"interval {p['interval']*1e12:g} ps"
        for key in ("ts", "tp1", "tp2", "tls", "tlf", "lsmin", "lfmin", "ls_off", "lf_off",
                    "tarm", "toff_s", "toff_f", "tfs", "tff", "tacc", "tsd1", "tsd2"):
            # the second STOP edge of the longest intervals lies past the end of the run,
            # and the line sees a second STOP edge only after a rejected first one
            if (key == "tp2" and p["interval"] > 4e-9) or (key == "tsd2" and p["interval"] > 0):
                continue
            if p[key] == -1:
                problems.append(f"{label}: measure {key} failed")
        if -1 in (p["ts"], p["tp1"], p["tls"], p["tlf"]):
            continue
        accepted = 1 if p["tp2"] == -1 or p["tlf"] < p["tp2"] else 2
        stop_edge = p["tp1"] if accepted == 1 else p["tp2"]
        line_end = p["tsd1"] if accepted == 1 else p["tsd2"]
        if line_end == -1:
            problems.append(f"{label}: the accepted STOP edge never reached the end of the line")
        delay_s = p["tls"] - p["ts"]
        delay_f = p["tlf"] - stop_edge
        if min(p["lsmin"], p["lfmin"]) < 0.9 * supply:
            problems.append(f"{label}: a launch output dropped before ARM fell")
        if max(p["ls_off"], p["lf_off"]) > 0.1 * supply:
            problems.append(f"{label}: ARM low did not clear both launch outputs")
        points.append({
            "interval_ps": p["interval"] * 1e12,
            "accepted_edge": accepted,
            "delay_s_ps": delay_s * 1e12,
            "delay_f_ps": delay_f * 1e12,
            "t0_ps": (delay_f - delay_s) * 1e12,
            "free_skew_ps": (p["tff"] - p["tfs"]) * 1e12,
            "reset_s_ps": (p["toff_s"] - p["tarm"]) * 1e12,
            "reset_f_ps": (p["toff_f"] - p["tarm"]) * 1e12,
            "settle_margin_ps": (line_end - p["tacc"]) * 1e12,
        })
    threshold = None
    for line in log.splitlines():
        if line.startswith("ORDER ") and fields(line)["lf"] == -1:
            problems.append("order bisection: measure lf failed")
        if line.startswith("THRESHOLD "):
            threshold = fields(line)["order"] * 1e12
    if threshold is None:
        problems.append("order threshold missing from the log")
    runts = []
    for line in log.splitlines():
        if line.startswith("RUNT "):
            r = fields(line)
            keys = ("height", "shot", "ls_max", "lf_max", "ls_end", "lf_end")
            if any(r.get(key, -1) == -1 for key in keys):
                problems.append(f"runt line garbled or a measure failed: {line.strip()}")
                continue
            runts.append({key: r[key] for key in keys})
    if not runts:
        problems.append("no runt points in the log")
    return points, threshold, runts, problems


def judge(points, threshold, runts, supply):
    """Return the rule findings for one corner."""
    findings = []
    by_interval = {round(p["interval_ps"]): p for p in points}
    for interval, edge in ((-1000, 2), (-20, 2)):
        p = by_interval.get(interval)
        ok = p is not None and p["accepted_edge"] == edge
        findings.append((f"STOP {-interval} ps before START rejected, next edge taken", ok))
    long_range = [p for p in points if 100 <= p["interval_ps"] <= 5000]
    ok = bool(long_range) and all(p["accepted_edge"] == 1 for p in long_range)
    findings.append(("STOP 100 ps or more after START accepted", ok))
    if long_range:
        t0 = [p["t0_ps"] for p in long_range]
        middle = 0.5 * (max(t0) + min(t0))
        findings.append((f"t_0 {middle:.2f} ps within +-{T0_BAND_PS} ps from 0.1 to 4.9 ns "
                         f"(spread {max(t0) - min(t0):.2f} ps)", max(t0) - min(t0) <= 2 * T0_BAND_PS))
    if long_range:
        margin = min(p["settle_margin_ps"] for p in long_range)
        findings.append((f"START granted {margin:.1f} ps or more before the STOP edge left the line, "
                         "0.1 to 4.9 ns", margin > 0))
    low, high = THRESHOLD_PS
    findings.append((f"order threshold {threshold:.2f} ps between {low:.0f} and {high:.0f} ps",
                     threshold is not None and low < threshold < high))

    # a runt launches both rings or neither, each to a full level
    def level(value):
        return "high" if value > 0.9 * supply else "low" if value < 0.1 * supply else "mid"

    outcomes = [(level(r["ls_end"]), level(r["lf_end"]), level(r["ls_max"]), level(r["lf_max"])) for r in runts]
    ok = bool(runts) and all(end_s == end_f == peak_s == peak_f and end_s != "mid"
                             for end_s, end_f, peak_s, peak_f in outcomes)
    taken = [r["height"] / supply for r, outcome in zip(runts, outcomes) if outcome[0] == "high"]
    first = f"{min(taken):.2f} VDD" if taken else "none"
    findings.append((f"every runt START launched both rings or neither (lowest height taken {first})", ok))
    return findings


def sweep(corner):
    supply = CORNERS[corner][1]
    log = run_deck(f"qualifier_sweep_{corner}", corner_deck("qualifier_sweep.sp", corner))
    points, threshold, runts, problems = parse(log, supply)
    if not points:
        problems.append("no sweep points in the log")
    findings = judge(points, threshold if threshold is not None else float("nan"), runts, supply)
    return {"corner": corner, "points": points, "threshold_ps": threshold, "runts": runts,
            "findings": findings, "problems": problems}


def report(result):
    print(f"\nqualifier, schematic, corner {result['corner']}")
    print(f"{'interval ps':>11} {'edge':>4} {'START to LAUNCH_S':>17} {'STOP to LAUNCH_F':>16} {'t_0 ps':>7} "
          f"{'settled ps':>10}")
    for p in result["points"]:
        print(f"{p['interval_ps']:11.0f} {p['accepted_edge']:4d} {p['delay_s_ps']:17.2f} "
              f"{p['delay_f_ps']:16.2f} {p['t0_ps']:7.2f} {p['settle_margin_ps']:10.1f}")
    print(f"{'runt V':>8} {'one-shot V':>10} {'LAUNCH_S V':>10} {'LAUNCH_F V':>10}")
    for r in result["runts"]:
        print(f"{r['height']:8.3f} {r['shot']:10.3f} {r['ls_end']:10.3f} {r['lf_end']:10.3f}")
    if result["points"]:
        skews = [p["free_skew_ps"] for p in result["points"]]
        print(f"FREE path skew (LAUNCH_F minus LAUNCH_S) {min(skews):.2f} to {max(skews):.2f} ps")
        resets = [p[key] for p in result["points"] for key in ("reset_s_ps", "reset_f_ps")]
        print(f"ARM fall to LAUNCH fall {min(resets):.1f} to {max(resets):.1f} ps")
    if result["threshold_ps"] is not None:
        print(f"order threshold {result['threshold_ps']:.2f} ps (STOP after START)")
    for text, ok in result["findings"]:
        print(f"{'met' if ok else 'NOT MET'}: {text}")
    for problem in result["problems"]:
        print(f"PROBLEM: {problem}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corners", nargs="+", default=["tt", "ss_cold"], choices=list(CORNERS))
    parser.add_argument("--jobs", type=int, default=2)
    args = parser.parse_args()

    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        results = list(pool.map(sweep, args.corners))
    failed = False
    for result in results:
        report(result)
        failed |= bool(result["problems"]) or not all(ok for _, ok in result["findings"])
    (RUN_DIR / "qualifier_sweep.json").write_text(json.dumps(results, indent=1))
    print(f"\nresults in {RUN_DIR / 'qualifier_sweep.json'}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
