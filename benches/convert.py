"""Whole-converter conversion bench"""

import sys

import _path  # noqa: F401
from sawvern.decoder import FIRE_LATENCY, DecodeError, decode
from sawvern.spice import Context, SimulationError
from sawvern.top import conversions, trim_search

INTERVALS = (0.1, 2.5, 4.9)


def main():
    context = Context.from_environment()

    # trim the LSB on the free-running rings
    code, calibration = trim_search(context)
    print(f"trim_code = {code}")
    print(f"slow_period_ns = {calibration.slow_period:.5f}")
    print(f"fast_period_ns = {calibration.fast_period:.5f}")
    print(f"lsb_ps = {calibration.lsb * 1e3:.3f}")

    # convert the three test intervals, gain-corrected by the measured LSB
    failures = []
    for interval, result in zip(INTERVALS, conversions(context, code, calibration, INTERVALS)):
        counts = result["counts"]
        print(f"interval {interval} ns: {counts}, valid {result['valid']}, "
              f"DONE {result['done_ns']:.2f} ns after STOP", flush=True)
        if not result["valid"]:
            failures.append(f"{interval} ns: VALID low")
            continue
        try:
            reading = decode(counts, calibration, FIRE_LATENCY)
        except DecodeError as error:
            failures.append(f"{interval} ns: {error}")
            continue
        print(f"reading_ns = {reading:.5f}")
        print(f"error_lsb = {(reading - interval) / calibration.lsb:.3f}")
    if failures:
        print("conversion failed: " + "; ".join(failures), file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except SimulationError as error:
        print(f"simulation failed: {error}", file=sys.stderr)
        sys.exit(2)
