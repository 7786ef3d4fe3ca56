"""Conversions swept across a slow lap or through every position"""

import argparse

import _path  # noqa: F401
from convert import report_nodes
from sawvern.decoder import FIRE_LATENCY, DecodeError, decode
from sawvern.spice import Context, bench_main
from sawvern.top import SWEEP_RUNS, calibrate, conversions, trim_search


def intervals(kind, calibration):
    if kind == "lap":
        # nine points across one slow lap from 0.1 ns, half a lap among them
        return [round(0.1 + calibration.slow_period * step / 8, 4) for step in range(9)]
    # seven one-LSB steps from 2.5 ns, one at every position j
    return [round(2.5 + calibration.lsb * step, 4) for step in range(7)]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("kind", choices=("lap", "positions"))
    kind = parser.parse_args().kind
    context = Context.from_environment()
    code, trimmed = trim_search(context)
    print(f"trim_code = {code}")
    print(f"lsb_ps = {trimmed.lsb * 1e3:.3f}")
    calibration = calibrate(context, code, trimmed)

    misses = 0
    points = intervals(kind, calibration)
    for interval, result in zip(points, conversions(context, code, calibration, points, parallel=SWEEP_RUNS)):
        counts = result["counts"]
        report_nodes(interval, counts, calibration, result["nodes"])
        try:
            reading = decode(counts, calibration, FIRE_LATENCY)
        except DecodeError as error:
            print(f"interval {interval} ns: {error}", flush=True)
            misses += 1
            continue
        error_lsb = (reading - interval) / calibration.lsb
        print(f"interval {interval} ns: reading {reading:.5f} ns, valid {result['valid']}")
        print(f"error_lsb = {error_lsb:.3f}")
        if not result["valid"] or abs(error_lsb) > 1.5:
            misses += 1
    print(f"misses = {misses}")
    return 0


if __name__ == "__main__":
    bench_main(main)
