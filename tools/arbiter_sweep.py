#!/usr/bin/env python3
"""Arbiter lead sweep, threshold and registered decision at the block corners."""

import argparse
import json
import math
import re
import statistics
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches" / "blocks"
RUN_DIR = ROOT / "build" / "helper_arbqual"

# corner: model section, supply, temperature, fast stage delay t_f
CORNERS = {
    "tt": ("tt", 1.80, 27, "60p"),
    "ss_cold": ("ss", 1.71, -40, "90p"),
    "ss_hot": ("ss", 1.71, 85, "90p"),
    "ff_cold": ("ff", 1.89, -40, "45p"),
    "ff_hot": ("ff", 1.89, 85, "45p"),
}


def corner_deck(bench, corner, extra=""):
    """Return the bench text set to one corner, with absolute includes."""
    section, supply, temp, tfast = CORNERS[corner]
    text = (BENCHES / bench).read_text()
    text, n_lib = re.subn(r"^\.lib (\S+) tt$", rf".lib \1 {section}{extra}", text, flags=re.M)
    text, n_par = re.subn(r"^\.param vsupply=1\.8 tfast=60p$",
                          f".param vsupply={supply} tfast={tfast}", text, flags=re.M)
    text, n_temp = re.subn(r"^\.temp 27$", f".temp {temp}", text, flags=re.M)
    text = text.replace(".include ../../circuits/", f".include {ROOT}/circuits/")
    if (n_lib, n_par, n_temp) != (1, 1, 1):
        raise SystemExit(f"{bench}: corner lines not found ({n_lib}, {n_par}, {n_temp})")
    return text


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


def fields(line):
    return {key: float(value) for key, value in re.findall(r"(\w+)=(\S+)", line)}


def parse_sweep(log, supply):
    """Check every measure of a sweep log and return points and thresholds."""
    half = supply / 2
    points, problems = [], []
    for line in log.splitlines():
        if not line.startswith("POINT "):
            continue
        p = fields(line)
        for key in ("tpa", "tpb", "tpc", "trise", "qin_a", "qin_b", "deca", "decb",
                    "maxa", "maxb", "rqa", "rqb", "hand_a", "hand_b", "idle_a", "idle_b"):
            if p[key] == -1:
                problems.append(f"lead {p['lead']*1e12:g} ps: measure {key} failed")
        a_wins = p["deca"] > half and p["decb"] < half
        b_wins = p["decb"] > half and p["deca"] < half
        if a_wins == b_wins:
            # both grants low is the filter's answer at the balance point
            if p["maxa"] > 0.2 * supply or p["maxb"] > 0.2 * supply or a_wins:
                problems.append(f"lead {p['lead']*1e12:g} ps: no single grant at 2.4 ns")
            else:
                points.append({"lead_ps": p["lead"] * 1e12,
                               "pin_lead_ps": (p["tpb"] - p["tpa"]) * 1e12,
                               "winner": "none", "resolution_ps": math.inf,
                               "registered_a": int(p["rqa"] > half),
                               "registered_b": int(p["rqb"] > half)})
            continue
        grant = p["tga"] if a_wins else p["tgb"]
        loser_max = p["maxb"] if a_wins else p["maxa"]
        if grant == -1:
            problems.append(f"lead {p['lead']*1e12:g} ps: grant edge not found")
            continue
        if loser_max > 0.2 * supply:
            problems.append(f"lead {p['lead']*1e12:g} ps: losing grant reached {loser_max:.2f} V")
        # A falls first, so B must hold the grant at 3.4 ns whoever won
        if not (p["hand_b"] > half and p["hand_a"] < half):
            problems.append(f"lead {p['lead']*1e12:g} ps: grant not with B after A fell")
        if p["idle_a"] > 0.1 * supply or p["idle_b"] > 0.1 * supply:
            problems.append(f"lead {p['lead']*1e12:g} ps: grant left high with both inputs low")
        first = min(p["tpa"], p["tpb"])
        points.append({
            "lead_ps": p["lead"] * 1e12,
            "pin_lead_ps": (p["tpb"] - p["tpa"]) * 1e12,
            "winner": "A" if a_wins else "B",
            "resolution_ps": (grant - first) * 1e12,
            "edge_ps": p["trise"] * 1e12,
            "cin_a_fF": p["qin_a"] / supply * 1e15,
            "cin_b_fF": p["qin_b"] / supply * 1e15,
            "clock_after_b_ps": (p["tpc"] - p["tpb"]) * 1e12,
            "registered_a": int(p["rqa"] > half),
            "registered_b": int(p["rqb"] > half),
        })
    thresholds = {}
    for kind, key in (("ARB", "decb"), ("REG", "rqb")):
        for line in log.splitlines():
            if line.startswith(kind + " ") and fields(line)[key] == -1:
                problems.append(f"{kind} bisection: measure {key} failed")
    for match in re.finditer(r"^THRESHOLD (\w+)=(\S+)$", log, flags=re.M):
        thresholds[match.group(1)] = float(match.group(2)) * 1e12
    for kind in ("arbiter", "registered"):
        if kind not in thresholds:
            problems.append(f"{kind} threshold missing from the log")
    return points, thresholds, problems


def sweep(corner):
    supply = CORNERS[corner][1]
    log = run_deck(f"arbiter_sweep_{corner}", corner_deck("arbiter_sweep.sp", corner))
    points, thresholds, problems = parse_sweep(log, supply)
    if not points:
        problems.append("no sweep points in the log")
    return {"corner": corner, "points": points, "thresholds": thresholds, "problems": problems}


def mismatch(seed):
    text = corner_deck("arbiter_mismatch.sp", "tt")
    text = re.sub(r"^\.option seed=\d+$", f".option seed={seed}", text, flags=re.M)
    log = run_deck(f"arbiter_mismatch_{seed}", text)
    found = [fields(line) for line in log.splitlines() if line.startswith("THRESHOLD ")]
    failed = [line for line in log.splitlines() if line.startswith("ARB ") and fields(line)["decb"] == -1]
    if len(found) != 1 or failed or -1 in (found[0]["tpa"], found[0]["tpb"]):
        raise SystemExit(f"mismatch seed {seed}: threshold not found or a measure failed")
    return found[0]["pin"] * 1e12


def report(result):
    corner = result["corner"]
    print(f"\narbiter, schematic, corner {corner}")
    print(f"{'lead ps':>8} {'pin lead':>9} {'winner':>6} {'resolution ps':>13} {'Q(A)':>5} {'Q(B)':>5}")
    for p in result["points"]:
        print(f"{p['lead_ps']:8.1f} {p['pin_lead_ps']:9.2f} {p['winner']:>6} "
              f"{p['resolution_ps']:13.1f} {p['registered_a']:5d} {p['registered_b']:5d}")
    if result["points"]:
        p = next(q for q in result["points"] if "edge_ps" in q)
        print(f"input edge 10-90 {p['edge_ps']:.1f} ps, input charge as C: A {p['cin_a_fF']:.2f} fF,"
              f" B {p['cin_b_fF']:.2f} fF, clock {p['clock_after_b_ps']:.1f} ps after B")
    th = result["thresholds"]
    if "arbiter" in th and "registered" in th:
        print(f"threshold {th['arbiter']:.3f} ps, registered flip {th['registered']:.3f} ps,"
              f" difference {th['registered'] - th['arbiter']:.3f} ps")
    for problem in result["problems"]:
        print(f"PROBLEM: {problem}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corners", nargs="*", default=["tt", "ss_cold", "ff_cold"],
                        choices=sorted(CORNERS))
    parser.add_argument("--mismatch", type=int, default=0, help="number of mismatch seeds at tt")
    parser.add_argument("--jobs", type=int, default=2)
    args = parser.parse_args()

    failed = False
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        results = list(pool.map(sweep, args.corners))
    for result in results:
        report(result)
        failed |= bool(result["problems"])
    summary = {"sweeps": results}

    if args.mismatch:
        seeds = list(range(1, args.mismatch + 1))
        with ThreadPoolExecutor(max_workers=args.jobs) as pool:
            offsets = list(pool.map(mismatch, seeds))
        print("\narbiter mismatch, schematic, tt")
        for seed, offset in zip(seeds, offsets):
            print(f"seed {seed}: threshold {offset:.3f} ps at the arbiter pins")
        spread = statistics.stdev(offsets)
        print(f"mean {statistics.mean(offsets):.3f} ps, standard deviation {spread:.3f} ps over {len(seeds)} seeds")
        summary["mismatch"] = {"seeds": seeds, "thresholds_ps": offsets, "sigma_ps": spread}

    (RUN_DIR / "arbiter_sweep.json").write_text(json.dumps(summary, indent=1))
    print(f"\nresults in {RUN_DIR / 'arbiter_sweep.json'}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
