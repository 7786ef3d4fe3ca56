"""LSB at the trimmed code"""


import argparse
from dataclasses import replace

import _path  # noqa: F401
from sawvern.spice import Context, bench_main
from sawvern.top import print_trim, trim_search


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--fixture", action="append", default=[],
                        help="schematic of a block that drives the core in this bench, relative to the project")
    args = parser.parse_args()
    context = replace(Context.from_environment(), fixtures=tuple(args.fixture))
    code, calibration = trim_search(context)
    print_trim(code, calibration)
    return 0


if __name__ == "__main__":
    bench_main(main)
