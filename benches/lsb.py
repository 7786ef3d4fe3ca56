"""LSB at the trimmed code"""

import sys

import _path  # noqa: F401
from sawvern.spice import Context, SimulationError
from sawvern.top import trim_search


def main():
    context = Context.from_environment()
    code, calibration = trim_search(context)
    print(f"trim_code = {code}")
    print(f"slow_period_ns = {calibration.slow_period:.5f}")
    print(f"fast_period_ns = {calibration.fast_period:.5f}")
    print(f"lsb_ps = {calibration.lsb * 1e3:.3f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except SimulationError as error:
        print(f"simulation failed: {error}", file=sys.stderr)
        sys.exit(2)
