#!/usr/bin/env python3
"""Qualifier launch offset against interval, and order threshold, at the block corners."""

import argparse
import json
import sys
from concurrent.futures import ThreadPoolExecutor

from arbiter_sweep import CORNERS, RUN_DIR, corner_deck, fields, run_deck

# t_0 must stay within this band from 0.1 ns to 5 ns
T0_BAND_PS = 2.0


def parse(log, supply):
    """Check every measure of a qualifier log and return points, threshold and problems."""
    points, problems = [], []
    for line in log.splitlines():
        if not line.startswith("POINT "):
            continue
        p = fields(line)
        label = f"interval {p['interval']*1e12:g} ps"
        for key in ("ts", "tp1", "tp2", "tls", "tlf", "lsmin", "lfmin", "ls_off", "lf_off",
                    "tarm", "toff_s", "toff_f", "tfs", "tff"):
            # the second STOP edge of the longest intervals lies past the end of the run
            if key == "tp2" and p["interval"] > 4e-9:
                continue
            if p[key] == -1:
                problems.append(f"{label}: measure {key} failed")
        if -1 in (p["ts"], p["tp1"], p["tls"], p["tlf"]):
            continue
        accepted = 1 if p["tp2"] == -1 or p["tlf"] < p["tp2"] else 2
        stop_edge = p["tp1"] if accepted == 1 else p["tp2"]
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
        })
    threshold = None
    for line in log.splitlines():
        if line.startswith("ORDER ") and fields(line)["lf"] == -1:
            problems.append("order bisection: measure lf failed")
        if line.startswith("THRESHOLD "):
            threshold = fields(line)["order"] * 1e12
    if threshold is None:
        problems.append("order threshold missing from the log")
    return points, threshold, problems


def judge(points, threshold):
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
    findings.append((f"order threshold {threshold:.2f} ps between 0 and 50 ps",
                     threshold is not None and 0 < threshold < 50))
    return findings


def sweep(corner):
    supply = CORNERS[corner][1]
    log = run_deck(f"qualifier_sweep_{corner}", corner_deck("qualifier_sweep.sp", corner))
    points, threshold, problems = parse(log, supply)
    if not points:
        problems.append("no sweep points in the log")
    findings = judge(points, threshold if threshold is not None else float("nan"))
    return {"corner": corner, "points": points, "threshold_ps": threshold,
            "findings": findings, "problems": problems}


def report(result):
    print(f"\nqualifier, schematic, corner {result['corner']}")
    print(f"{'interval ps':>11} {'edge':>4} {'START to LAUNCH_S':>17} {'STOP to LAUNCH_F':>16} {'t_0 ps':>7}")
    for p in result["points"]:
        print(f"{p['interval_ps']:11.0f} {p['accepted_edge']:4d} {p['delay_s_ps']:17.2f} "
              f"{p['delay_f_ps']:16.2f} {p['t0_ps']:7.2f}")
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
    parser.add_argument("--corners", nargs="+", default=["tt", "ss_cold"], choices=sorted(CORNERS))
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
