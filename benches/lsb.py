"""LSB at the trimmed code"""


import _path  # noqa: F401
from model.sample import trim
from sawvern.spice import SimulationError, bench_arguments, bench_context, bench_main
from sawvern.top import print_trim, ring_periods


def main():
    parser = bench_arguments(__doc__)
    args = parser.parse_args()
    context = bench_context(args)
    code, _, _ = trim(context)

    # the free-running rings on transistors at that code
    calibration = ring_periods(context, code)
    if calibration is None:
        raise SimulationError(f"the slow ring ran under five laps in the window at code {code}")
    print_trim(code, calibration)
    return 0


if __name__ == "__main__":
    bench_main(main)
