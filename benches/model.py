"""Error model of the converter at one corner and sample"""

import argparse
import pickle
import re
import sys
import time

import numpy as np

import _path  # noqa: F401
from model.calibration import CLOCK_PERIOD, Counting, fraction_error
from model.linearity import (PRECISION_INTERVAL, dnl, inl, non_monotonic, pass_probability, precision, transfer,
                             worst)
from model.noise import stage_jitter
from model.sample import run_blocks
from sawvern.decoder import FIRE_LATENCY, Calibration, DecodeError, decode
from sawvern.spice import Context, bench_main

INTERVALS = (0.1, 2.5, 4.9)
DNL_LIMIT = 0.9
# model seeds: the model's own draws (window phases, jitter) repeat run to run
SEED = 20261220
WINDOW_PHASES = 100
MISMATCH = re.compile(r"^\.param\s+MC_MM_SWITCH\s*=\s*1\b", re.MULTILINE | re.IGNORECASE)
# calibration windows in CLK cycles: 2, 16, 64 and 256 us
WINDOWS = (400, 3200, 12800, 51200)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--arbiter-load", type=float, default=1.0,
                        help="scale of the arbiters' state-dependent load on the ring nodes, to predict a change")
    parser.add_argument("--stage-mismatch", type=float, default=1.0,
                        help="scale of each stage's difference from its ring's mean delay, to predict a change")
    args = parser.parse_args()
    context = Context.from_environment()
    started = time.time()
    sample = run_blocks(context)
    print(f"block runs took {time.time() - started:.0f} s", flush=True)
    if args.arbiter_load != 1.0:
        print(f"arbiter state-dependent load scaled by {args.arbiter_load}", flush=True)
        sample = sample.with_arbiter_load(args.arbiter_load)
    if args.stage_mismatch != 1.0:
        print(f"stage mismatch scaled by {args.stage_mismatch}", flush=True)
        sample = sample.with_stage_mismatch(args.stage_mismatch)
    # keep what the block runs gave, for a look at the model by hand
    (context.folder / "sample.pickle").write_bytes(pickle.dumps(sample))

    # trim search by counting the free-running rings, as the start-up calibration does
    code, calibration = sample.search.search()
    slow_period, fast_period = sample.search.periods(code)
    print(f"code = {code}")
    print(f"lsb_ps = {calibration.lsb * 1e3:.3f}")
    print(f"free_slow_period_ns = {slow_period:.5f}")
    print(f"free_fast_period_ns = {fast_period:.5f}")
    rng = np.random.default_rng(SEED)
    exact = Calibration(slow_period, fast_period)
    for cycles in WINDOWS:
        errors = [abs(fraction_error(exact, Counting(cycles).measure(slow_period, fast_period, *rng.random(2))))
                  for _ in range(WINDOW_PHASES)]
        print(f"frac(T_S/LSB) within {max(errors):.4f} LSB over {WINDOW_PHASES} window phases of "
              f"{cycles * CLOCK_PERIOD / 1e3:.0f} us", flush=True)
        if cycles == Counting().cycles:
            print(f"fraction_error_lsb = {max(errors):.4f}")

    # jitter of one edge, an estimate from .noise, for the precision of the nominal run
    # The precision row is judged on the nominal run alone, so a mismatch sample leaves it out.
    sampled = MISMATCH.search(context.header.read_text()) is not None
    sigmas = {}
    if sampled:
        print("a mismatch sample: the jitter and the precision are left to the nominal run", flush=True)
    else:
        jitter = stage_jitter(context, code)
        sigmas = {edge: jitter[edge].sigma_ps * 1e-3 for edge in ("slow_rise", "slow_fall", "fast_rise", "fast_fall")}
        for edge, sigma in sigmas.items():
            print(f"jitter_{edge}_ps = {sigma * 1e3:.4f}")

    offsets = (0.0,) * 7
    converter = sample.converter(code, calibration, offsets=offsets, jitter=sigmas)

    # comparison gains and decision offsets of this sample, and the DNL they give over 1,000 draws
    gains = np.array(sample.comparison_gains(code))
    errors = gains - gains.mean()
    print("comparison gain less its mean, nodes 0 to 6 (ps): " + " ".join(f"{e * 1e3:+.2f}" for e in errors), flush=True)
    print("decision offset, nodes 0 to 6 (ps): " + " ".join(f"{o * 1e3:+.2f}" for o in offsets), flush=True)
    stage_sigma = float(np.std(errors, ddof=1)) / np.sqrt(2)
    offset_sigma = float(np.std(offsets, ddof=1))
    print(f"dnl_mismatch_pass_probability = {pass_probability(calibration.lsb, slow_period, stage_sigma, offset_sigma, DNL_LIMIT, rng):.3f}")

    # readings at the test intervals, noiseless
    for interval in INTERVALS:
        reading = converter.reading(interval)
        print(f"interval {interval} ns reads {reading:.5f} ns", flush=True)
        print(f"error_lsb = {(reading - interval) / calibration.lsb:.3f}")

    # calibration error of the 4.9 ns reading against the window length
    counts = converter.counts(INTERVALS[-1])
    for cycles in WINDOWS:
        shifts = [abs(decode(counts, Counting(cycles).measure(slow_period, fast_period, *rng.random(2)), FIRE_LATENCY)
                      - decode(counts, exact, FIRE_LATENCY)) / calibration.lsb for _ in range(WINDOW_PHASES)]
        print(f"calibration moves the {INTERVALS[-1]} ns reading by up to {max(shifts):.3f} LSB with "
              f"{cycles * CLOCK_PERIOD / 1e3:.0f} us windows", flush=True)

    # linearity over 0 to 5 ns, noiseless
    started = time.time()
    curve = transfer(lambda t: converter.reading(t))
    widths = dnl(curve, calibration.lsb)
    print(f"transfer curve: {len(curve.codes(calibration.lsb))} codes in {time.time() - started:.0f} s", flush=True)
    for interval, fall in non_monotonic(curve):
        print(f"the reading falls by {fall / calibration.lsb:.2f} LSB at {interval:.4f} ns", flush=True)
    print(f"dnl_lsb = {worst(widths):.3f}")
    print(f"inl_lsb = {worst(inl(curve, calibration.lsb)):.3f}")

    # single shots at 4.9 ns with jitter and quantization
    if not sampled:
        spread, mean = precision(lambda t, generator: converter.reading(t, generator), calibration.lsb, rng)
        print(f"mean error at {PRECISION_INTERVAL} ns: {mean / calibration.lsb:+.3f} LSB", flush=True)
        print(f"precision_ps = {spread * 1e3:.3f}")
    return 0


if __name__ == "__main__":
    try:
        bench_main(main)
    except DecodeError as error:
        print(f"model failed: {error}", file=sys.stderr)
        sys.exit(2)
