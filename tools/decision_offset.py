#!/usr/bin/env python3
"""Node-to-decision offset over fixed mismatch seeds"""

import argparse
import csv
import math
import re
import statistics
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import ring_trim  # noqa: E402

ROOT = ring_trim.ROOT
DECK = ROOT / "benches/blocks/decision_offset.sp"
NUMBER = r"[-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?"
ORDER = (1, 3, 5, 0, 2, 4, 6)

# corner: TRIM code nearest 20 ps, fast stage delay for the run lengths
CASES = {"tt": (12, "67p"), "ss_cold": (6, "84p"), "ff_cold": (20, "52p")}
BUDGET_PS = 1.5


def corner_deck(corner, seed, folder):
    """Copy of the bench set to one corner and seed, with the corner's resistor and capacitor models."""
    _, vdd, temp, _ = ring_trim.CORNERS[corner]
    code, fast_stage = CASES[corner]
    models = ring_trim.model_file(corner, folder)
    text = DECK.read_text()
    replacements = [(r"^\.lib .*$", f".include {models}"), (r"^\.temp .*$", f".temp {temp}"),
                    (r"^\.param vsupply=.*$", f".param vsupply={vdd}"), (r"^\.param code=.*$", f".param code={code}"),
                    (r"^\.param tfast=.*$", f".param tfast={fast_stage}"),
                    (r"^\.option seed=.*$", f".option seed={seed}")]
    for pattern, line in replacements:
        text, found = re.subn(pattern, line, text, count=1, flags=re.M)
        if not found:
            sys.exit(f"{DECK.name}: no line matching {pattern}")
    deck = folder / f"decision_offset_{corner}_seed{seed}.sp"
    deck.write_text(text.replace("../../circuits/", f"{ROOT}/circuits/"))
    return deck


def parse(log):
    """Flip lead of each position in ps, or the reason the log cannot be used."""
    flips = {int(node): (float(flip) * 1e12, float(fast) * 1e12, float(slow) * 1e12)
             for node, flip, fast, slow in re.findall(rf"^FLIP (\d) ({NUMBER}) ({NUMBER}) ({NUMBER})\s*$", log, re.M)}
    if re.search(r"^offset: FAIL", log, re.M):
        return None, "the bench reported a failure"
    if not re.search(r"^offset: PASS", log, re.M):
        return None, "no verdict in the log"
    if sorted(flips) != list(range(7)):
        return None, f"flip leads for positions {sorted(flips)} only"
    for node, (_, fast, slow) in flips.items():
        # B must be fast-first below the flip and slow-first above it
        if not fast < slow or slow - fast > 2.0:
            return None, f"position {node}: bracket {fast:.3f} to {slow:.3f} ps is not a flip"
    return {node: value[0] for node, value in flips.items()}, ""


def sample(corner, seed, folder, rerun=True):
    deck = folder / f"decision_offset_{corner}_seed{seed}.sp"
    returncode = 0
    if rerun:
        deck = corner_deck(corner, seed, folder)
        print(f"{corner} seed {seed}: running {deck.name}", flush=True)
        with deck.with_suffix(".log").open("w") as stream:
            returncode = subprocess.run(["ngspice", "-b", deck.name], stdout=stream, stderr=subprocess.STDOUT,
                                        cwd=folder).returncode
    elif not deck.with_suffix(".log").exists():
        print(f"{corner} seed {seed}: FAIL, no log {deck.with_suffix('.log').name}", flush=True)
        return None
    log = deck.with_suffix(".log").read_text()
    flips, reason = parse(log)
    if flips is None or returncode != 0:
        print(f"{corner} seed {seed}: FAIL, {reason or 'ngspice exit ' + str(returncode)}"
              f" (see {deck.with_suffix('.log').name})", flush=True)
        return None
    print(f"{corner} seed {seed}: done", flush=True)
    return flips


def report(corner, samples, folder):
    """Print the flip leads per seed and position, their spread, and write them to a table."""
    seeds = sorted(samples)
    code = CASES[corner][0]
    print(f"\n{corner}, code {code}, schematic: lead at the ring nodes (slow ahead, ps) at which stored B_k flips")
    print("seed  " + "  ".join(f"{'k=' + str(k):>7}" for k in ORDER))
    for seed in seeds:
        print(f"{seed:<4}  " + "  ".join(f"{samples[seed][k]:7.2f}" for k in ORDER))
    with (folder / f"decision_offset_{corner}.csv").open("w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(["seed"] + [f"flip_ps_{k}" for k in range(7)])
        for seed in seeds:
            writer.writerow([seed] + [f"{samples[seed][k]:.3f}" for k in range(7)])

    # spread per position and over all positions
    means = [statistics.mean(samples[seed][k] for seed in seeds) for k in ORDER]
    sigmas = [statistics.stdev(samples[seed][k] for seed in seeds) for k in ORDER]
    print("mean  " + "  ".join(f"{value:7.2f}" for value in means))
    print("sigma " + "  ".join(f"{value:7.2f}" for value in sigmas))
    values = [samples[seed][k] for seed in seeds for k in range(7)]
    mean = statistics.mean(values)
    sigma = statistics.stdev(values)
    within = [value - statistics.mean(samples[seed].values()) for seed in seeds for value in samples[seed].values()]
    within_sigma = math.sqrt(sum(value * value for value in within) / (len(within) - len(seeds)))
    print(f"all {len(values)} samples: mean {mean:.2f} ps, sigma {sigma:.2f} ps;"
          f" sigma about each seed's own mean {within_sigma:.2f} ps (budget {BUDGET_PS} ps rms)")
    return {"mean": mean, "sigma": sigma, "within": within_sigma}


def main():
    parser = argparse.ArgumentParser(description="Bisect the flip lead of every stored B_k over fixed mismatch seeds.")
    parser.add_argument("corners", nargs="*", default=["tt", "ss_cold"], help="corners, tt and ss_cold by default")
    parser.add_argument("--seeds", type=int, default=8)
    parser.add_argument("--first", type=int, default=1, help="first seed")
    parser.add_argument("--run", default=str(ROOT / "runs/scratch/arbiter/offset"))
    parser.add_argument("--jobs", type=int, default=3, choices=(1, 2, 3))
    parser.add_argument("--from-logs", action="store_true", help="read the logs of an earlier run instead of simulating")
    options = parser.parse_args()
    for corner in options.corners:
        if corner not in CASES:
            sys.exit(f"no trim code for corner {corner}")
    if options.seeds < 2:
        sys.exit("at least two seeds are needed for a sigma")
    folder = Path(options.run).resolve()
    folder.mkdir(parents=True, exist_ok=True)

    # run every seed, at most three at a time
    cases = [(corner, seed) for seed in range(options.first, options.first + options.seeds)
             for corner in options.corners]
    with ThreadPoolExecutor(options.jobs) as pool:
        jobs = {case: pool.submit(sample, *case, folder, not options.from_logs) for case in cases}
        results = {case: job.result() for case, job in jobs.items()}

    failed = [case for case, found in results.items() if found is None]
    over = []
    for corner in options.corners:
        samples = {seed: found for (name, seed), found in results.items() if name == corner and found}
        if len(samples) >= 2:
            figures = report(corner, samples, folder)
            if figures["sigma"] > BUDGET_PS:
                over.append(corner)
    if over:
        print(f"offset sigma over the {BUDGET_PS} ps budget at {', '.join(over)}")
    if failed:
        sys.exit("failed: " + ", ".join(f"{corner} seed {seed}" for corner, seed in failed))
    return 1 if over else 0


if __name__ == "__main__":
    sys.exit(main())
