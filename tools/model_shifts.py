#!/usr/bin/env python3
"""Lead-resolved arbiter shifts and ring periods that the model's lead sweeps gave, one corner a line.

Reads the block results (sample.pickle) of the nominal model runs of a sign-off run: for each
ring and edge the largest delay that the arbiters' contest adds to one comparison and the slow
lead where it peaks, the leads swept, and the periods of the slow ring alone, of the slow ring at
far leads and of the fast ring at far leads.
"""

import argparse
import pickle
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from corners import LOCKED  # noqa: E402

EDGES = ("slow_rise", "slow_fall", "fast_rise", "fast_fall")


def summary(sweep):
    """Peak shift of each ring and edge in ps with its slow lead in ns, the leads swept in ns,
    and the three periods in ns."""
    result = {}
    for name in EDGES:
        ring, edge = name.split("_")
        shift = getattr(sweep, f"{ring}_shift")
        values = np.asarray(getattr(shift, edge), dtype=float)
        leads = np.asarray(shift.leads, dtype=float)
        if values.size == 0 or values.size != leads.size or not np.all(np.isfinite(values)):
            raise ValueError(f"{name}: the shift has no usable values")
        peak = int(np.argmax(values))
        result[name] = (float(values[peak]) * 1e3, float(leads[peak]))
    far = sweep.slow_alone.shifted(sweep.slow_far.rise, sweep.slow_far.fall)
    result["span"] = tuple(float(v) for v in sweep.span)
    result["slow_alone_ns"] = sweep.slow_alone.period
    result["slow_far_ns"] = far.period
    result["fast_far_ns"] = sweep.fast_far.period
    return result


def line(corner, code, figures):
    peaks = " | ".join(f"{figures[name][0]:+.2f} at {figures[name][1] * 1e3:+.0f}" for name in EDGES)
    low, high = figures["span"]
    return (f"| {corner} | {code} | {peaks} | {low * 1e3:+.0f} to {high * 1e3:+.0f} | "
            f"{figures['slow_alone_ns']:.5f} | {figures['slow_far_ns']:.5f} | {figures['fast_far_ns']:.5f} |")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", help="spec folder of a sign-off run, for example build/signoff/sawvern/spec")
    args = parser.parse_args()
    print("| corner | code | slow rise (ps at ps) | slow fall | fast rise | fast fall | leads swept (ps) "
          "| T_S alone (ns) | T_S far (ns) | T_F far (ns) |")
    print("|---|---|---|---|---|---|---|---|---|---|")
    missing = []
    for corner in LOCKED:
        path = Path(args.run, "model", corner, "sample.pickle")
        if not path.is_file():
            missing.append(corner)
            continue
        sweep = pickle.loads(path.read_bytes()).sweep
        print(line(corner, sweep.code, summary(sweep)))
    if missing:
        sys.exit(f"no nominal model run with its block results at {', '.join(missing)} under {args.run}/model")
    return 0


if __name__ == "__main__":
    sys.exit(main())
