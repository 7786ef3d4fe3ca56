#!/usr/bin/env python3
"""FIRE position against the ring-node coincidence over fixed mismatch seeds"""

import argparse
import csv
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import ring_trim  # noqa: E402

ROOT = ring_trim.ROOT
sys.path.insert(0, str(ROOT))
from sawvern.top import coincidence_edges  # noqa: E402
from sawvern.waveforms import WaveformError, edges, read_table  # noqa: E402

DECK = ROOT / "benches/blocks/false_fire.sp"
NUMBER = r"[-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?"
ORDER = (1, 3, 5, 0, 2, 4, 6)
# Decision offset at 3 sigma plus the edge error of the 20 ps step, in ps of node lead.
TIE_PS = 8.0
KINDS = ["coincidence"] * 7 + ["boundary"] * 3 + ["whole lap", "under 1 LSB"]

# corner: TRIM code nearest 20 ps, fast stage delay, grant hand-over time (arbiter lead sweep)
CASES = {"tt": (12, "67p", "347p"), "ss_cold": (6, "84p", "492p"), "ff_cold": (20, "52p", "264p")}


def corner_deck(corner, seed, folder):
    """Copy of the bench set to one corner and seed, with the corner's resistor and capacitor models."""
    _, vdd, temp, _ = ring_trim.CORNERS[corner]
    code, fast_stage, _ = CASES[corner]
    models = ring_trim.model_file(corner, folder.parent)
    text = DECK.read_text()
    replacements = [(r"^\.lib .*$", f".include {models}"), (r"^\.temp .*$", f".temp {temp}"),
                    (r"^\.param vsupply=.*$", f".param vsupply={vdd}"), (r"^\.param code=.*$", f".param code={code}"),
                    (r"^\.param tfast=.*$", f".param tfast={fast_stage}"),
                    (r"^\.option seed=.*$", f".option seed={seed}")]
    for pattern, line in replacements:
        text, found = re.subn(pattern, line, text, count=1, flags=re.M)
        if not found:
            sys.exit(f"{DECK.name}: no line matching {pattern}")
    deck = folder / "false_fire.sp"
    deck.write_text(text.replace("../../circuits/", f"{ROOT}/circuits/"))
    return deck


def column(table, name):
    for key in (f"v({name})", name):
        if key in table:
            return table[key]
    raise WaveformError(f"no column {name}")


def node_coincidence(path, threshold):
    """Position, compare time and lead of the first coincidence by the detection rule on the ring-node edges."""
    table = read_table(path)
    times = table["time"] * 1e9
    slow = [edges(times, column(table, f"xcore.s{k}"), threshold) for k in range(7)]
    fast = [edges(times, column(table, f"xcore.f{k}"), threshold) for k in range(7)]
    found = coincidence_edges(slow, fast)
    if found is None:
        return None
    k, fast_edge, slow_edge = found.position, found.fast_edge, found.slow_edge
    fire = [t for t, level in edges(times, column(table, "fire"), threshold) if level == 1]

    # lead of the comparison before, one comparison (two fast stage delays) earlier
    previous = ORDER[(ORDER.index(k) - 1) % 7]
    previous_fast = max(t for t, level in fast[previous] if level == 1 and t < fast_edge)
    previous_slow = min((t for t, level in slow[previous] if level == 1), key=lambda t: abs(t - previous_fast))
    # the leads here are fast edge less slow edge, the opposite sign of sawvern.top's
    return {"position": k, "compare_ns": found.compare_time, "lead_ps": (fast_edge - slow_edge) * 1e3,
            "previous_lead_ps": (previous_fast - previous_slow) * 1e3,
            "fire_ns": fire[0] if fire else None, "fire_count": len(fire), "comparison_ns": found.lap / 7,
            "fast_edge_ns": fast_edge}


def judge(case, node):
    """Verdict of one case: ok, tie, false (FIRE at the wrong place), missed, or why it cannot be judged.

    A FIRE one comparison early or late is a tie, not a false FIRE, when the node lead of the
    comparison it turned on lies within the tie window of zero.
    """
    if node is None:
        return "no node coincidence in the window"
    if case["fire"] < 0 or node["fire_ns"] is None:
        return "missed"
    if node["fire_count"] != 1 or node["fire_ns"] < node["fast_edge_ns"]:
        return "false"
    if case["position"] == node["position"]:
        return "ok"
    step = ORDER.index(case["position"]) - ORDER.index(node["position"])
    if step in (-1, 6) and 0 < node["previous_lead_ps"] < TIE_PS:
        return "tie"
    if step in (1, -6) and -TIE_PS < node["lead_ps"] < 0:
        return "tie"
    return "false"


def sample(corner, seed, root, rerun=True):
    folder = root / f"{corner}_seed{seed}"
    log_path = folder / "false_fire.log"
    returncode = 0
    if rerun:
        folder.mkdir(parents=True, exist_ok=True)
        deck = corner_deck(corner, seed, folder)
        print(f"{corner} seed {seed}: running {folder.name}/{deck.name}", flush=True)
        with log_path.open("w") as stream:
            returncode = subprocess.run(["ngspice", "-b", deck.name], stdout=stream, stderr=subprocess.STDOUT,
                                        cwd=folder).returncode
    log = log_path.read_text() if log_path.exists() else ""
    rings = re.search(rf"^RINGS slow_lap=({NUMBER}) fast_lap=({NUMBER}) lsb=({NUMBER}) "
                      rf"store_delay=({NUMBER})\s*$", log, re.M)
    cases = [{"case": int(case), "residue": float(residue), "fire": float(fire), "position": int(float(position))}
             for case, residue, fire, position in
             re.findall(rf"^CASE (\d+) residue=({NUMBER}) fire=({NUMBER}) position=({NUMBER})", log, re.M)]
    problems = []
    if returncode != 0:
        problems.append(f"ngspice exited with {returncode}")
    if re.search(r"^fire: FAIL", log, re.M) or not re.search(r"^fire: PASS", log, re.M):
        problems.append("the bench did not pass its own checks")
    if not rings or len(cases) != len(KINDS):
        problems.append(f"{len(cases)} of {len(KINDS)} cases in the log")
    threshold = ring_trim.CORNERS[corner][1] / 2
    rows = []
    for case in cases:
        try:
            node = node_coincidence(folder / f"case{case['case']}", threshold)
        except (OSError, WaveformError, ValueError) as error:
            node = None
            problems.append(f"case {case['case']}: {error}")
        verdict = judge(case, node)
        rows.append({**case, "kind": KINDS[case["case"]], "node": node, "verdict": verdict})
    state = "FAIL" if problems else "done"
    print(f"{corner} seed {seed}: {state}" + "".join(f"; {problem}" for problem in problems), flush=True)
    return {"rings": [float(value) for value in rings.groups()] if rings else None, "rows": rows,
            "problems": problems}


def report(corner, seed, found, writer):
    rings = found["rings"]
    if rings:
        slow_lap, fast_lap, lsb, store_delay = (value * 1e12 for value in rings)
        boundary = slow_lap / 2 + float(CASES[corner][2].rstrip("p")) - store_delay
        print(f"\n{corner} seed {seed}, code {CASES[corner][0]}, schematic: T_S {slow_lap:.1f} ps, T_F {fast_lap:.1f} ps,"
              f" LSB {lsb:.2f} ps, store delay {store_delay:.1f} ps, old boundary X {boundary:.1f} ps")
    print(f"{'case':>4} {'kind':<12} {'residue ps':>10} {'FIRE pos':>8} {'node pos':>8} {'node lead ps':>12}"
          f" {'before':>7} {'latency':>8}  verdict")
    for row in found["rows"]:
        node = row["node"] or {}
        latency = ((node["fire_ns"] - node["fast_edge_ns"]) / node["comparison_ns"]
                   if node.get("fire_ns") is not None else float("nan"))
        fire_position = row["position"] if row["fire"] > 0 else "-"
        print(f"{row['case']:4d} {row['kind']:<12} {row['residue'] * 1e12:10.1f} {fire_position!s:>8}"
              f" {node.get('position', '-')!s:>8} {node.get('lead_ps', float('nan')):12.2f}"
              f" {node.get('previous_lead_ps', float('nan')):7.2f} {latency:8.2f}  {row['verdict']}")
        writer.writerow([corner, seed, row["case"], row["kind"], f"{row['residue'] * 1e12:.2f}", fire_position,
                         node.get("position", ""), f"{node.get('lead_ps', float('nan')):.3f}",
                         f"{node.get('previous_lead_ps', float('nan')):.3f}", f"{latency:.3f}",
                         row["verdict"]])


def main():
    parser = argparse.ArgumentParser(description="Compare the FIRE position with the ring-node coincidence over fixed seeds.")
    parser.add_argument("corners", nargs="*", default=["tt", "ss_cold"], help="corners, tt and ss_cold by default")
    parser.add_argument("--seeds", type=int, default=8)
    parser.add_argument("--first", type=int, default=1, help="first seed")
    parser.add_argument("--run", default=str(ROOT / "runs/scratch/arbiter/fire"))
    parser.add_argument("--jobs", type=int, default=3, choices=(1, 2, 3))
    parser.add_argument("--from-logs", action="store_true", help="read the logs of an earlier run instead of simulating")
    options = parser.parse_args()
    for corner in options.corners:
        if corner not in CASES:
            sys.exit(f"no trim code for corner {corner}")
    root = Path(options.run).resolve()
    root.mkdir(parents=True, exist_ok=True)

    # run every seed, at most three at a time
    cases = [(corner, seed) for seed in range(options.first, options.first + options.seeds)
             for corner in options.corners]
    with ThreadPoolExecutor(options.jobs) as pool:
        jobs = {case: pool.submit(sample, *case, root, not options.from_logs) for case in cases}
        results = {case: job.result() for case, job in jobs.items()}

    # print every case and count the false ones per seed
    summary = []
    with (root / "false_fire.csv").open("w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(["corner", "seed", "case", "kind", "residue_ps", "fire_position", "node_position",
                         "node_lead_ps", "previous_lead_ps",
                         "fire_latency_comparisons", "verdict"])
        for (corner, seed), found in results.items():
            report(corner, seed, found, writer)
            verdicts = [row["verdict"] for row in found["rows"]]
            summary.append((corner, seed, verdicts.count("false"), verdicts.count("tie"), verdicts.count("missed"),
                            len(verdicts) - verdicts.count("ok") - verdicts.count("tie"), found["problems"]))
    print(f"\ncorner   seed  cases  false FIRE  tie (within {TIE_PS:g} ps)  missed  not judged ok")
    for corner, seed, false, tie, missed, bad, problems in summary:
        print(f"{corner:8} {seed:4d}  {len(KINDS):5d}  {false:10d}  {tie:19d}  {missed:6d}  {bad:13d}"
              + ("  " + "; ".join(problems) if problems else ""))
    failed = any(bad or problems for *_, bad, problems in summary)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
