"""LSB at the trimmed code"""


import _path  # noqa: F401
from sawvern.spice import Context, bench_main
from sawvern.top import print_trim, trim_search


def main():
    context = Context.from_environment()
    code, calibration = trim_search(context)
    print_trim(code, calibration)
    return 0


if __name__ == "__main__":
    bench_main(main)
