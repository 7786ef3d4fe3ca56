#!/usr/bin/env python3
"""Model predictions for changes to the ring node, from the block runs of a sign-off run"""

import argparse
import pickle
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from corners import LOCKED  # noqa: E402
from model.linearity import dnl, inl, transfer, worst  # noqa: E402

INTERVALS = (0.1, 2.5, 4.9)
# name: (arbiter state-dependent load, stage mismatch), both as scales of the drawn core's
VARIANTS = {
    "drawn": (1.0, 1.0),
    "isolated": (0.0, 1.0),
    "larger stages": (1.0, 0.5),
    "isolated, larger stages": (0.0, 0.5),
}


def evaluate(job):
    """Code, LSB, errors at the test intervals, DNL and INL of one sample under one variant."""
    path, variant = job
    sample = pickle.loads(Path(path).read_bytes())
    load, spread = VARIANTS[variant]
    sample = sample.with_arbiter_load(load).with_stage_mismatch(spread)
    code, calibration = sample.search.search()
    converter = sample.converter(code, calibration)
    errors = [(converter.reading(t) - t) / calibration.lsb for t in INTERVALS]
    curve = transfer(converter.reading)
    return (path, variant, code, calibration.lsb * 1e3, errors, worst(dnl(curve, calibration.lsb)),
            worst(inl(curve, calibration.lsb)))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", help="spec folder of a sign-off run, for example build/signoff/sawvern/spec")
    parser.add_argument("--workers", type=int, default=2)
    args = parser.parse_args()
    samples = sorted(Path(args.run, "model").glob("*/sample.pickle"))
    if not samples:
        sys.exit(f"no model bench run with its block results under {args.run}/model")
    jobs = [(str(path), variant) for variant in VARIANTS for path in samples]
    print(f"evaluating {len(samples)} samples under {len(VARIANTS)} variants", flush=True)
    results = {}
    with ProcessPoolExecutor(max_workers=args.workers) as pool:
        for path, variant, code, lsb, errors, worst_dnl, worst_inl in pool.map(evaluate, jobs):
            run = Path(path).parent.name
            results.setdefault(variant, []).append((run, worst_dnl, worst_inl, errors))
            print(f"{variant:26s} {run:18s} code {code:2d} LSB {lsb:6.2f} ps  errors "
                  + " ".join(f"{e:+.2f}" for e in errors) + f"  DNL {worst_dnl:+.3f}  INL {worst_inl:+.3f}",
                  flush=True)

    # worst over every run of each corner
    print("\n| variant | corner | runs | DNL (LSB) | INL (LSB) | error at 0.1, 2.5, 4.9 ns, nominal (LSB) |")
    print("|---|---|---|---|---|---|")
    for variant, rows in results.items():
        for corner in LOCKED:
            mine = [row for row in rows if row[0] == corner or row[0].startswith(corner + "_sample")]
            if not mine:
                continue
            nominal = [row for row in mine if row[0] == corner]
            errors = ", ".join(f"{e:+.2f}" for e in nominal[0][3]) if nominal else "no nominal run"
            print(f"| {variant} | {corner} | {len(mine)} | {worst([r[1] for r in mine]):+.2f} | "
                  f"{worst([r[2] for r in mine]):+.2f} | {errors} |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
