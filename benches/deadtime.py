"""STOP to READY at the worst residue"""

import sys

import _path  # noqa: F401
from model.sample import trim
from sawvern.spice import Context, bench_main
from sawvern.top import conversions


def main():
    context = Context.from_environment()
    code, calibration, _ = trim(context)

    # take a residue three LSB under a whole slow lap, the longest catch-up
    # The slow ring runs up to about one LSB a lap faster before the fast ring starts than in the
    # calibration, and half an LSB under two laps wrapped round to a residue near zero.
    worst = 2 * calibration.slow_period - 3 * calibration.lsb
    intervals = (round(worst, 4), 4.9)
    status = 0
    for interval, result in zip(intervals, conversions(context, code, calibration, intervals, ready=True)):
        print(f"interval {interval} ns: {result['counts']}, valid {result['valid']}, "
              f"DONE {result['done_ns']:.2f} ns after STOP", flush=True)
        if not result["valid"]:
            print(f"interval {interval} ns: VALID low, so this is no conversion's dead time", file=sys.stderr)
            status = 1
            continue
        print(f"stop_to_ready_ns = {result['stop_to_ready_ns']:.3f}")
    return status


if __name__ == "__main__":
    bench_main(main)
