"""LSB at the trimmed code"""


import argparse
from dataclasses import replace

import _path  # noqa: F401
from model.sample import trim
from sawvern.spice import Context, SimulationError, bench_main
from sawvern.top import print_trim, ring_periods


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--fixture", action="append", default=[],
                        help="schematic of a block that drives the core in this bench, relative to the project")
    args = parser.parse_args()
    context = replace(Context.from_environment(), fixtures=tuple(args.fixture))
    code, _, _ = trim(context)

    # the free-running rings on transistors at that code
    calibration = ring_periods(context, code)
    if calibration is None:
        raise SimulationError(f"the slow ring ran under five laps in the window at code {code}")
    print_trim(code, calibration)
    return 0


if __name__ == "__main__":
    bench_main(main)
