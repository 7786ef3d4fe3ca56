"""STOP to READY at the worst residue"""


import _path  # noqa: F401
from sawvern.spice import Context, bench_main
from sawvern.top import conversions, trim_search


def main():
    context = Context.from_environment()
    code, calibration = trim_search(context)

    # a residue just under a whole slow lap takes the longest catch-up
    worst = 2 * calibration.slow_period - calibration.lsb / 2
    intervals = (round(worst, 4), 4.9)
    for interval, result in zip(intervals, conversions(context, code, calibration, intervals, ready=True)):
        print(f"interval {interval} ns: {result['counts']}, valid {result['valid']}, "
              f"DONE {result['done_ns']:.2f} ns after STOP", flush=True)
        print(f"stop_to_ready_ns = {result['stop_to_ready_ns']:.3f}")
    return 0


if __name__ == "__main__":
    bench_main(main)
