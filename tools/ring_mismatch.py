#!/usr/bin/env python3
"""Ring stage-delay mismatch over fixed seeds"""

import argparse
import re
import statistics
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import ring_trim  # noqa: E402

ROOT = ring_trim.ROOT
DECK = ROOT / "benches/blocks/ring_mismatch.sp"
CASES = {"tt": 12, "ss_cold": 6}
NUMBER = r"[-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?"


def say(text):
    sys.stdout.write(text + "\n")
    sys.stdout.flush()


def corner_deck(corner, code, seed, folder):
    _, vdd, temp, _ = ring_trim.CORNERS[corner]
    models = ring_trim.model_file(corner, folder)
    text = DECK.read_text()
    replacements = [(r"^\.lib .*$", f".include {models}"), (r"^\.temp .*$", f".temp {temp}"),
                    (r"^\.param vdd=.*$", f".param vdd={vdd}"), (r"^\.param code=.*$", f".param code={code}"),
                    (r"^\.option seed=.*$", f".option seed={seed}")]
    for pattern, line in replacements:
        text, found = re.subn(pattern, line, text, count=1, flags=re.M)
        if not found:
            sys.exit(f"{DECK.name}: no line matching {pattern}")
    deck = folder / f"ring_mismatch_{corner}_seed{seed}.sp"
    deck.write_text(text.replace("../../circuits/", f"{ROOT}/circuits/"))
    return deck


def sample(corner, code, seed, folder, reuse=False):
    deck = folder / f"ring_mismatch_{corner}_seed{seed}.sp"
    if reuse:
        if not deck.with_suffix(".log").exists() or f".param code={code}\n" not in deck.read_text():
            say(f"{corner} seed {seed}: FAIL, no earlier run at code {code}")
            return None
        log = deck.with_suffix(".log").read_text()
    else:
        deck = corner_deck(corner, code, seed, folder)
        say(f"{corner} seed {seed}: running {deck.name}")
        result = subprocess.run(["ngspice", "-b", deck.name], capture_output=True, text=True, cwd=folder)
        log = result.stdout + result.stderr
        deck.with_suffix(".log").write_text(log)
    stages = {(ring, int(stage)): (float(rise), float(fall), float(mean))
              for ring, stage, rise, fall, mean in
              re.findall(rf"^STAGE ([sf]) (\d) ({NUMBER}) ({NUMBER}) ({NUMBER})\s*$", log, re.M)}
    period = re.search(rf"^PERIOD ({NUMBER}) ({NUMBER}) ({NUMBER})\s*$", log, re.M)
    passed = re.search(r"^mismatch: PASS", log, re.M) is not None
    if len(stages) != 14 or not period or not passed:
        say(f"{corner} seed {seed}: FAIL, see {deck.with_suffix('.log').name}")
        return None
    say(f"{corner} seed {seed}: done")
    return {"stages": stages, "period": tuple(float(value) for value in period.groups())}


def core_version():
    result = subprocess.run(["git", "diff", "--stat", "circuits/core.spice"], capture_output=True, text=True, cwd=ROOT)
    lines = result.stdout.strip().splitlines()
    return lines[0].strip() if lines else "as committed"


def report(corner, code, samples, folder):
    seeds = sorted(samples)
    rows = ["seed,ring,stage,rise_ps,fall_ps,mean_ps"]
    print(f"\n{corner}, code {code}: mean stage delay in ps per seed, then T_S, T_F and LSB")
    print("seed  " + "  ".join(f"s{k:<5}" for k in range(7)) + "  " + "  ".join(f"f{k:<5}" for k in range(7))
          + "  T_S     T_F     LSB")
    for seed in seeds:
        found = samples[seed]
        means = [found["stages"][("s", k)][2] for k in range(7)] + [found["stages"][("f", k)][2] for k in range(7)]
        slow, fast, lsb = found["period"]
        print(f"{seed:<4}  " + "  ".join(f"{value:6.2f}" for value in means) + f"  {slow:6.1f}  {fast:6.1f}  {lsb:5.2f}")
        for (ring, stage), (rise, fall, mean) in sorted(found["stages"].items()):
            rows.append(f"{seed},{ring},{stage},{rise:.3f},{fall:.3f},{mean:.3f}")
        rows.append(f"{seed},period,,{slow:.2f},{fast:.2f},{lsb:.3f}")
    (folder / f"ring_mismatch_{corner}.csv").write_text("\n".join(rows) + "\n")

    # sigma over seeds, each stage and edge
    print(f"\n{corner}, code {code}: sigma over {len(seeds)} seeds in ps (rise, fall, mean)")
    for ring in "sf":
        for stage in range(7):
            columns = list(zip(*(samples[seed]["stages"][(ring, stage)] for seed in seeds)))
            sigmas = [statistics.stdev(column) for column in columns]
            averages = [statistics.mean(column) for column in columns]
            print(f"{ring}{stage}  mean {averages[0]:6.2f} {averages[1]:6.2f} {averages[2]:6.2f}"
                  f"  sigma {sigmas[0]:5.2f} {sigmas[1]:5.2f} {sigmas[2]:5.2f}")
    for index, name in enumerate(("T_S", "T_F", "LSB")):
        column = [samples[seed]["period"][index] for seed in seeds]
        print(f"{name:4} mean {statistics.mean(column):7.2f}  sigma {statistics.stdev(column):5.2f}")

    # gain at each comparison, fall of stage k-1 and rise of stage k, against the sample's own LSB
    errors = []
    for seed in seeds:
        stages = samples[seed]["stages"]
        lsb = samples[seed]["period"][2]
        for k in range(7):
            gain = [stages[(ring, (k - 1) % 7)][1] + stages[(ring, k)][0] for ring in "sf"]
            errors.append((gain[0] - gain[1]) / lsb - 1)
    print(f"comparison gain error over {len(errors)} comparisons: sigma {statistics.stdev(errors):.3f} LSB, "
          f"largest {max(errors, key=abs):+.3f} LSB")


def main():
    parser = argparse.ArgumentParser(description="Run the ring mismatch bench over fixed seeds.")
    parser.add_argument("corners", nargs="*", default=list(CASES), help="corners, tt and ss_cold by default")
    parser.add_argument("--code", type=int, help="trim code, 12 at tt and 6 at ss_cold by default")
    parser.add_argument("--seeds", type=int, default=8)
    parser.add_argument("--run", default=str(ROOT / "runs/scratch/mismatch"))
    parser.add_argument("--jobs", type=int, default=2, choices=(1, 2))
    parser.add_argument("--reuse", action="store_true", help="read the logs already in the run folder")
    options = parser.parse_args()
    for corner in options.corners:
        if corner not in ring_trim.CORNERS or (options.code is None and corner not in CASES):
            sys.exit(f"no code for corner {corner}, give --code")
    if options.seeds < 2:
        sys.exit("at least two seeds are needed for a sigma")
    folder = Path(options.run).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    if not options.reuse:
        say(f"core.spice: {core_version()}")

    # run every seed, two at a time
    cases = [(corner, options.code if options.code is not None else CASES[corner], seed)
             for corner in options.corners for seed in range(1, options.seeds + 1)]
    with ThreadPoolExecutor(options.jobs) as pool:
        jobs = {case: pool.submit(sample, *case, folder, options.reuse) for case in cases}
        results = {case: job.result() for case, job in jobs.items()}

    failed = [case for case, found in results.items() if found is None]
    for corner in options.corners:
        code = options.code if options.code is not None else CASES[corner]
        samples = {seed: found for (name, _, seed), found in results.items() if name == corner and found}
        if len(samples) >= 2:
            report(corner, code, samples, folder)
    if failed:
        sys.exit("failed: " + ", ".join(f"{corner} seed {seed}" for corner, _, seed in failed))


if __name__ == "__main__":
    main()
