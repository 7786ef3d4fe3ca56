"""Free-running ring periods at fixed TRIM codes, and the DAC steps across the trim band"""

import _path  # noqa: F401
from sawvern.spice import SimulationError, bench_arguments, bench_context, bench_main, run
from sawvern.top import periods_from_times, rings_deck

CODES = 32
# laps timed after one settling lap
LAPS = 4
MEASURES = ["slow_a", "slow_b", "fast_a", "fast_b"]
# slow periods that the transient must fit, in ns; the top code starves the slow ring most
LONGEST_SLOW = 3.0
LONGEST_SLOW_TOP = 8.0
# the trim band of the architecture, ps
BAND = (16.0, 24.0)


def controls(vdd):
    half = vdd / 2
    lines = []
    for ring, node in (("slow", "xcore.s0"), ("fast", "xcore.f0")):
        lines.append(f"meas tran {ring}_a when v({node})={half} rise=2")
        lines.append(f"meas tran {ring}_b when v({node})={half} rise={2 + LAPS}")
    return lines


def figures(values):
    """Slow and fast periods from the measured rises, in ns; a missing or reversed rise fails."""
    return periods_from_times(values, {"slow": LAPS, "fast": LAPS})


def measure(context, code):
    # FREE rises at 1 ns; room for the settling lap, the timed laps and two spare
    longest = LONGEST_SLOW_TOP if code == CODES - 1 else LONGEST_SLOW
    stop = 1.0 + (LAPS + 3) * longest
    deck = rings_deck(context, code, stop, controls(context.vdd), 0.02)
    calibration = figures(run(context, f"rings_code{code:02d}", deck, MEASURES))
    print(f"code {code:2d}: T_S {calibration.slow_period * 1e3:.2f} ps, T_F {calibration.fast_period * 1e3:.2f} ps, "
          f"LSB {calibration.lsb * 1e3:.3f} ps", flush=True)
    return calibration


def report(code, calibration):
    print(f"slow_period_code{code}_ns = {calibration.slow_period:.5f}")
    print(f"fast_period_code{code}_ns = {calibration.fast_period:.5f}")
    print(f"lsb_code{code}_ps = {calibration.lsb * 1e3:.3f}")


def band_steps(lsb, band=BAND):
    """Steps between adjacent codes across the band, as (code, step in ps).

    lsb(code) gives the LSB in ps and must rise with the code. A step counts when the lower
    code is under the band's top and the upper code over its bottom. Code 0 and the top code
    are measured first, and the first code over the bottom is found by bisection.
    """
    low, high = band
    top = CODES - 1
    if not lsb(top) > low:
        raise SimulationError(f"code {top} gives {lsb(top):.2f} ps, not over the band's {low:g} ps")
    if lsb(0) > low:
        first = 0
    else:
        under, over = 0, top
        while over - under > 1:
            middle = (under + over) // 2
            if lsb(middle) > low:
                over = middle
            else:
                under = middle
        first = over

    steps = []
    code = max(first - 1, 0)
    while code < top and lsb(code) < high:
        steps.append((code, lsb(code + 1) - lsb(code)))
        code += 1
    if not steps:
        raise SimulationError(f"code 0 gives {lsb(0):.2f} ps, already over the band's {high:g} ps")
    return steps


def main():
    parser = bench_arguments(__doc__)
    parser.add_argument("--code", type=int, action="append", default=[], choices=range(CODES), metavar="0..31",
                        help="code to time, repeatable")
    parser.add_argument("--band", action="store_true",
                        help="time code 0, the top code and every code across the trim band")
    args = parser.parse_args()
    if not args.code and not args.band:
        parser.error("give --code or --band")
    context = bench_context(args)

    # time each code once
    measured = {}

    def calibration(code):
        if code not in measured:
            measured[code] = measure(context, code)
        return measured[code]

    for code in args.code:
        calibration(code)
    if args.band:
        steps = band_steps(lambda code: calibration(code).lsb * 1e3)
        for code, step in steps:
            print(f"codes {code} to {code + 1}: step {step:+.3f} ps", flush=True)
        print(f"band_first_code = {steps[0][0]}")
        print(f"band_last_code = {steps[-1][0] + 1}")
        print(f"largest_step_ps = {max(step for _, step in steps):.3f}")
        print(f"smallest_step_ps = {min(step for _, step in steps):.3f}")

    # figures of every timed code
    for code in sorted(measured):
        report(code, measured[code])
    return 0


if __name__ == "__main__":
    bench_main(main)
