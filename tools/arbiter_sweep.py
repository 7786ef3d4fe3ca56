#!/usr/bin/env python3
"""Arbiter lead sweep, thresholds and hand-over at ring-like nodes"""

import argparse
import json
import re
import statistics
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import ring_trim  # noqa: E402

ROOT = ring_trim.ROOT
BENCHES = ROOT / "benches" / "blocks"
NUMBER = r"[-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?"
FLIP_LIMIT_PS = 5.0
FROM_LOGS = False

# corner: model corner of tools/ring_trim.py, supply, temperature, TRIM code
# The crossed corners take the code of their process at the nearest locked corner.
CORNERS = {
    "tt": ("tt", 1.80, 27, 12),
    "ss_cold": ("ss_cold", 1.71, -40, 6),
    "ff_cold": ("ff_cold", 1.89, -40, 20),
    "sf": ("sf_cold", 1.80, 27, 12),
    "fs": ("fs_cold", 1.80, 27, 12),
    "ss_1v89_cold": ("ss_1v89_cold", 1.89, -40, 6),
    "ff_1v71_hot": ("ff_1v71_hot", 1.71, 85, 19),
}
LOCKED = ("tt", "ss_cold", "ff_cold")


def corner_deck(bench, corner, folder, seed=None):
    """Return the bench text set to one corner (and seed), with absolute includes."""
    models, supply, temp, code = CORNERS[corner]
    text = (BENCHES / bench).read_text()
    replacements = [(r"^\.lib .*$", f".include {ring_trim.model_file(models, folder)}"),
                    (r"^\.param vsupply=.*$", f".param vsupply={supply}"),
                    (r"^\.param code=.*$", f".param code={code}"), (r"^\.temp .*$", f".temp {temp}")]
    if seed is not None:
        replacements.append((r"^\.option seed=.*$", f".option seed={seed}"))
    for pattern, line in replacements:
        text, found = re.subn(pattern, line, text, count=1, flags=re.M)
        if not found:
            raise SystemExit(f"{bench}: no line matching {pattern}")
    return text.replace("../../circuits/", f"{ROOT}/circuits/")


def run_deck(folder, name, text):
    """Write a deck into the run folder, run ngspice on it and return its log."""
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    if FROM_LOGS:
        if not log.exists():
            raise SystemExit(f"{name}: no log in {folder}")
        return log.read_text()
    deck.write_text(text)
    print(f"running {deck.name}", flush=True)
    with log.open("w") as stream:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=stream, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise SystemExit(f"{name}: ngspice exited with {result.returncode}, see {log}")
    print(f"finished {deck.name}", flush=True)
    return log.read_text()


def fields(line):
    return {key: float(value) for key, value in re.findall(rf"(\w+)=({NUMBER})", line)}


def thresholds(log, problems):
    found = {name: float(value) * 1e12 for name, value in re.findall(rf"^THRESHOLD (\w+)=({NUMBER})\s*$", log, re.M)}
    for kind, key in (("ARB", "decb"), ("REG", "stored")):
        for line in log.splitlines():
            if line.startswith(kind + " ") and fields(line).get(key, -1) == -1:
                problems.append(f"{kind} bisection: measure {key} failed")
    return found


def parse_sweep(log, supply):
    """Check every measure of a sweep log and return its points, thresholds and hand-over times."""
    half = supply / 2
    points, problems = [], []
    found = thresholds(log, problems)
    for name in ("arbiter", "registered_bq", "registered_gq"):
        if name not in found:
            problems.append(f"threshold {name} missing from the log")
    skew = re.search(rf"^SKEW chain=({NUMBER}) .*stage=({NUMBER})", log, re.M)
    if not skew or -1 in fields(skew.group(0)).values():
        problems.append("chain skew or stage delay missing from the log")

    for line in log.splitlines():
        if not line.startswith("POINT "):
            continue
        p = fields(line)
        lead = p["lead"] * 1e12
        for key in ("tpa", "tpb", "tpc", "tclk", "tga", "tgb", "trise", "tfall_a", "deca", "decb",
                    "maxa", "maxb", "rqb", "rqg", "hand_a", "hand_b", "idle_a", "idle_b"):
            # the losing grant never rises, so only one of tga and tgb is measured
            if p[key] == -1 and key not in ("tga", "tgb"):
                problems.append(f"lead {lead:.3f} ps: measure {key} failed")
        a_wins = p["deca"] > half and p["decb"] < half
        b_wins = p["decb"] > half and p["deca"] < half
        if a_wins == b_wins:
            problems.append(f"lead {lead:.3f} ps: no single grant at the decision time")
            continue
        grant = p["tga"] if a_wins else p["tgb"]
        loser_max = p["maxb"] if a_wins else p["maxa"]
        if grant == -1:
            problems.append(f"lead {lead:.3f} ps: grant edge not found")
            continue
        if loser_max > 0.2 * supply:
            problems.append(f"lead {lead:.3f} ps: losing grant reached {loser_max:.2f} V")
        # A falls first, so B must hold the grant afterwards whoever won
        if not (p["hand_b"] > half and p["hand_a"] < half):
            problems.append(f"lead {lead:.3f} ps: grant not with B after A fell")
        if p["idle_a"] > 0.1 * supply or p["idle_b"] > 0.1 * supply:
            problems.append(f"lead {lead:.3f} ps: grant left high with both inputs low")
        handover = None
        if a_wins:
            if p["thand"] == -1:
                problems.append(f"lead {lead:.3f} ps: no hand-over to B after A fell")
            else:
                handover = (p["thand"] - p["tfall_a"]) * 1e12
        first = min(p["tpa"], p["tpb"])
        points.append({
            "lead_ps": lead,
            "node_lead_ps": (p["tpb"] - p["tpa"]) * 1e12,
            "winner": "A" if a_wins else "B",
            "resolution_ps": (grant - first) * 1e12,
            "edge_ps": p["trise"] * 1e12,
            "clock_node_after_b_ps": (p["tpc"] - p["tpb"]) * 1e12,
            "store_clock_after_b_ps": (p["tclk"] - p["tpb"]) * 1e12,
            "registered_b": int(p["rqb"] > half),
            "registered_g": int(p["rqg"] > half),
            "handover_ps": handover,
        })

    back = re.search(r"^HANDOVER from_b .*$", log, re.M)
    handover_back = None
    if not back:
        problems.append("hand-over from B missing from the log")
    else:
        h = fields(back.group(0))
        if h["decb"] < half or h["tfall_b"] == -1 or h["thand"] == -1 or h["hand_a"] < half:
            problems.append("grant not handed from B to A after B fell")
        else:
            handover_back = (h["thand"] - h["tfall_b"]) * 1e12

    # refer the thresholds to the nodes with the lead measured at the nearest points
    near = [p["node_lead_ps"] - p["lead_ps"] for p in points
            if "arbiter" in found and abs(p["lead_ps"] - found["arbiter"]) <= 1.0]
    node_shift = statistics.mean(near) if near else None
    if node_shift is None:
        problems.append("no sweep point within 1 ps of the threshold to refer it to the nodes")

    # registered flips must sit within the limit of the arbiter's own threshold
    if "arbiter" in found:
        for name in ("registered_bq", "registered_gq"):
            if name in found and abs(found[name] - found["arbiter"]) > FLIP_LIMIT_PS:
                problems.append(f"{name} flips {found[name] - found['arbiter']:+.2f} ps from the threshold")
    return {"points": points, "thresholds": found, "skew_ps": float(skew.group(1)) * 1e12 if skew else None,
            "node_shift_ps": node_shift,
            "fast_stage_ps": float(skew.group(2)) * 1e12 if skew else None,
            "handover_back_ps": handover_back, "problems": problems}


def sweep(corner, folder):
    supply = CORNERS[corner][1]
    log = run_deck(folder, f"arbiter_sweep_{corner}", corner_deck("arbiter_sweep.sp", corner, folder))
    result = parse_sweep(log, supply)
    if not result["points"]:
        result["problems"].append("no sweep points in the log")
    return {"corner": corner, **result}


def mismatch(corner, seed, folder):
    """Arbiter threshold and registered flip of one seed, both referred to the nodes, in ps."""
    log = run_deck(folder, f"arbiter_mismatch_{corner}_{seed}", corner_deck("arbiter_mismatch.sp", corner, folder, seed))
    problems = []
    thresholds(log, problems)
    nodes = {int(fields(line)["kind"]): fields(line) for line in log.splitlines() if line.startswith("NODES ")}
    if problems or sorted(nodes) != [0, 1] or any(-1 in (n["tpa"], n["tpb"]) for n in nodes.values()):
        raise SystemExit(f"mismatch {corner} seed {seed}: threshold not found or a measure failed")
    return nodes[0]["pin"] * 1e12, nodes[1]["pin"] * 1e12


def report(result):
    corner = result["corner"]
    models, supply, temp, code = CORNERS[corner]
    print(f"\narbiter at ring-like nodes, schematic, corner {corner} ({models} models, {supply} V, {temp} C, code {code})")
    print(f"{'lead ps':>9} {'at nodes':>9} {'winner':>6} {'resolution ps':>13} {'Q(B)':>5} {'Q(G)':>5}"
          f" {'hand-over ps':>12}")
    for p in result["points"]:
        handover = f"{p['handover_ps']:.1f}" if p["handover_ps"] is not None else "-"
        print(f"{p['lead_ps']:9.3f} {p['node_lead_ps']:9.3f} {p['winner']:>6} {p['resolution_ps']:13.1f}"
              f" {p['registered_b']:5d} {p['registered_g']:5d} {handover:>12}")
    if result["points"]:
        p = result["points"][-1]
        print(f"node edge 10-90 {p['edge_ps']:.1f} ps, t_f {result['fast_stage_ps']:.1f} ps, clock node"
              f" {p['clock_node_after_b_ps']:.1f} ps and store clock {p['store_clock_after_b_ps']:.1f} ps after node B")
    times = [p["handover_ps"] for p in result["points"] if p["handover_ps"] is not None]
    if times:
        print(f"hand-over A to B: {min(times):.1f} to {max(times):.1f} ps")
    if result["handover_back_ps"] is not None:
        print(f"hand-over B to A: {result['handover_back_ps']:.1f} ps")
    th = result["thresholds"]
    if {"arbiter", "registered_bq", "registered_gq"} <= set(th):
        print(f"threshold {th['arbiter']:.3f} ps, registered flip B {th['registered_bq']:.3f} ps"
              f" ({th['registered_bq'] - th['arbiter']:+.3f}), G {th['registered_gq']:.3f} ps"
              f" ({th['registered_gq'] - th['arbiter']:+.3f}), chain-skew lead")
        if result["node_shift_ps"] is not None:
            print(f"at the nodes the lead is {result['node_shift_ps']:+.3f} ps off the chain-skew lead near the"
                  f" threshold, so the threshold there is {th['arbiter'] + result['node_shift_ps']:.3f} ps")
    for problem in result["problems"]:
        print(f"PROBLEM: {problem}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corners", nargs="*", default=list(LOCKED), choices=sorted(CORNERS))
    parser.add_argument("--mismatch", type=int, default=0, help="number of mismatch seeds at each of --mismatch-corners")
    parser.add_argument("--mismatch-corners", nargs="*", default=["tt"], choices=sorted(CORNERS))
    parser.add_argument("--run", default=str(ROOT / "runs/scratch/arbiter/sweep"))
    parser.add_argument("--jobs", type=int, default=2, choices=(1, 2, 3))
    parser.add_argument("--from-logs", action="store_true", help="read the logs of an earlier run instead of simulating")
    args = parser.parse_args()
    global FROM_LOGS
    FROM_LOGS = args.from_logs
    folder = Path(args.run).resolve()
    folder.mkdir(parents=True, exist_ok=True)

    failed = False
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        results = list(pool.map(lambda corner: sweep(corner, folder), args.corners))
    for result in results:
        report(result)
        failed |= bool(result["problems"])
    summary = {"sweeps": results}

    if args.mismatch:
        cases = [(corner, seed) for corner in args.mismatch_corners for seed in range(1, args.mismatch + 1)]
        with ThreadPoolExecutor(max_workers=args.jobs) as pool:
            found = list(pool.map(lambda case: mismatch(*case, folder), cases))
        summary["mismatch"] = []
        for corner in args.mismatch_corners:
            rows = [(seed, values) for (name, seed), values in zip(cases, found) if name == corner]
            print(f"\narbiter mismatch at the nodes, schematic, {corner}")
            for seed, (threshold, flip) in rows:
                print(f"seed {seed}: threshold {threshold:.3f} ps, registered flip {flip:.3f} ps")
            for index, name in ((0, "threshold"), (1, "registered flip")):
                values = [values[index] for _, values in rows]
                if len(values) >= 2:
                    print(f"{name}: mean {statistics.mean(values):.3f} ps, standard deviation"
                          f" {statistics.stdev(values):.3f} ps over {len(values)} seeds")
            summary["mismatch"].append({"corner": corner, "seeds": [seed for seed, _ in rows],
                                        "threshold_ps": [v[0] for _, v in rows], "flip_ps": [v[1] for _, v in rows]})

    (folder / "arbiter_sweep.json").write_text(json.dumps(summary, indent=1))
    print(f"\nresults in {folder / 'arbiter_sweep.json'}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
