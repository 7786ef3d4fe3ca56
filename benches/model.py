"""Error model of the converter at one corner and sample"""

import sys
import time

import numpy as np

import _path  # noqa: F401
from model.calibration import Counting, fraction_error
from model.linearity import PRECISION_INTERVAL, dnl, inl, non_monotonic, precision, transfer, worst
from model.noise import stage_jitter
from model.sample import run_blocks
from sawvern.decoder import DecodeError
from sawvern.spice import Context, bench_main

INTERVALS = (0.1, 2.5, 4.9)
DNL_LIMIT = 0.9
# model seeds: the model's own draws (window phases, jitter) repeat run to run
SEED = 20261220
WINDOW_PHASES = 100


def main():
    context = Context.from_environment()
    started = time.time()
    sample = run_blocks(context)
    print(f"block runs took {time.time() - started:.0f} s", flush=True)

    # trim search by counting the free-running rings, as the start-up calibration does
    code, calibration = sample.search.search()
    slow_period, fast_period = sample.search.periods(code)
    print(f"code = {code}")
    print(f"lsb_ps = {calibration.lsb * 1e3:.3f}")
    print(f"free_slow_period_ns = {slow_period:.5f}")
    print(f"free_fast_period_ns = {fast_period:.5f}")
    rng = np.random.default_rng(SEED)
    errors = [abs(fraction_error(calibration, Counting().measure(slow_period, fast_period, *rng.random(2))))
              for _ in range(WINDOW_PHASES)]
    print(f"fraction_error_lsb = {max(errors):.4f}")

    # jitter of one edge, an estimate from .noise
    jitter = stage_jitter(context, code)
    sigmas = {edge: jitter[edge].sigma_ps * 1e-3 for edge in ("slow_rise", "slow_fall", "fast_rise", "fast_fall")}
    for edge, sigma in sigmas.items():
        print(f"jitter_{edge}_ps = {sigma * 1e3:.4f}")

    converter = sample.converter(code, calibration, jitter=sigmas)

    # readings at the test intervals, noiseless
    for interval in INTERVALS:
        reading = converter.reading(interval)
        print(f"interval {interval} ns reads {reading:.5f} ns", flush=True)
        print(f"error_lsb = {(reading - interval) / calibration.lsb:.3f}")

    # linearity over 0 to 5 ns, noiseless
    started = time.time()
    curve = transfer(lambda t: converter.reading(t))
    widths = dnl(curve, calibration.lsb)
    print(f"transfer curve: {len(curve.codes())} codes in {time.time() - started:.0f} s", flush=True)
    for interval, fall in non_monotonic(curve):
        print(f"the reading falls by {fall / calibration.lsb:.2f} LSB at {interval:.4f} ns", flush=True)
    print(f"dnl_lsb = {worst(widths):.3f}")
    print(f"inl_lsb = {worst(inl(curve, calibration.lsb)):.3f}")

    # single shots at 4.9 ns with jitter and quantization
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
