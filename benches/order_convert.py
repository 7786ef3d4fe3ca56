"""Whole-converter conversion just past the order threshold"""

import sys
from concurrent.futures import ThreadPoolExecutor

import _path  # noqa: F401
from model.sample import trim
from sawvern.decoder import FIRE_LATENCY, DecodeError, decode
from sawvern.spice import Context, SimulationError, bench_main, retrying, run
from sawvern.top import RESET_RELEASE, Stimulus, calibrate, conversion, print_trim, top_deck

# the first rising edge of the STOP clock after the converter is armed
STOP = 7.5
BRACKET_PS = (0.0, 100.0)
RESOLUTION_PS = 0.01
# the conversion just past the threshold, and the one it is read against
PAST_PS = 0.01
FURTHER_PS = 2.0
# room after STOP for a launch, however late, before the next STOP edge
TAIL = 2.6
# Near the threshold the converter benches' 20 ps step limit made each qualifier delay line 12 to
# 26 ps slower than a 2 ps limit, by amounts that differed between the lines, so these runs take 2 ps.
STEP = 0.002
# points of the bracket tried side by side in each round of the bisection
PARALLEL = 3


def first_edge_taken(context, code, interval_ps):
    """True when the STOP edge `interval_ps` after START launched the fast ring."""
    end = STOP + TAIL
    controls = [f"meas tran launched max v(xdut.launch_f) from={STOP}n to={end}n"]

    def simulate(step, shift):
        stimulus = Stimulus(reset_release=RESET_RELEASE, starts=(STOP - (interval_ps + shift) * 1e-3,),
                            stop_clock=True)
        deck = top_deck(context, f"order threshold, STOP {interval_ps:.4f} ps after START", code, stimulus, end,
                        controls, step=step, saved=["v(xdut.launch_f)"])
        name = f"order_{interval_ps + shift:09.5f}ps_{step * 1e4:.0f}".replace(".", "p")
        return run(context, name, deck, ["launched"])["launched"]

    return retrying(simulate, STEP, f"STOP {interval_ps:.4f} ps after START") > context.vdd / 2


def threshold(context, code):
    """Bisect the whole converter's order threshold, PARALLEL points a round."""
    low, high = BRACKET_PS
    with ThreadPoolExecutor(max_workers=PARALLEL) as pool:
        ends = list(pool.map(lambda interval: first_edge_taken(context, code, interval), (low, high)))
        if ends != [False, True]:
            raise SimulationError(f"the order threshold is not between {low} and {high} ps")
        while high - low > RESOLUTION_PS:
            points = [low + (high - low) * k / (PARALLEL + 1) for k in range(1, PARALLEL + 1)]
            taken = list(pool.map(lambda interval: first_edge_taken(context, code, interval), points))
            for point, launched in zip(points, taken):
                if launched:
                    high = point
                    break
                low = point
            print(f"threshold between {low:.4f} and {high:.4f} ps", flush=True)
    return 0.5 * (low + high)


def main():
    context = Context.from_environment()
    code, trimmed, _ = trim(context)
    print_trim(code, trimmed)
    calibration = calibrate(context, code, trimmed)
    found = threshold(context, code)
    print(f"order_threshold_ps = {found:.4f}")

    # convert just past it and 2 ps further, with STOP running
    def convert(past):
        def simulate(step, shift):
            interval = (found + past + shift) * 1e-3
            return conversion(context, code, calibration, interval, start=STOP - interval, stop_clock=True, step=step)

        return retrying(simulate, STEP, f"conversion {past} ps past")

    with ThreadPoolExecutor(max_workers=2) as pool:
        results = dict(zip((PAST_PS, FURTHER_PS), pool.map(convert, (PAST_PS, FURTHER_PS))))
    readings = {}
    for step, result in results.items():
        interval = (found + step) * 1e-3
        launches = result["launches"]
        try:
            reading = decode(result["counts"], calibration, FIRE_LATENCY)
        except DecodeError as error:
            reading = None
            print(f"{step} ps past: {error}", flush=True)
        readings[step] = reading
        described = "no reading" if reading is None else (
            f"reading {reading * 1e3:.2f} ps, {(reading - interval) / calibration.lsb:+.2f} LSB from this STOP edge")
        print(f"{step} ps past the threshold: {result['counts']}, VALID {int(result['valid'])}, "
              f"slow ring launched {launches['slow']} times, fast ring {launches['fast']} times, {described}",
              flush=True)

    # just past the threshold: each ring launched once and the reading within one LSB, or VALID low
    if not results[PAST_PS]["valid"]:
        print("just past the threshold VALID is low")
        return 0
    reading, further = readings[PAST_PS], readings[FURTHER_PS]
    if reading is None or further is None:
        print("a conversion with VALID high gave no reading", file=sys.stderr)
        return 1
    difference = (reading - further) / calibration.lsb
    print(f"order_reading_diff_lsb = {difference:.3f}")
    launches = results[PAST_PS]["launches"]
    if launches != {"slow": 1, "fast": 1} or abs(difference) > 1:
        print(f"just past the threshold: launches {launches}, reading {difference:+.2f} LSB from the one "
              f"{FURTHER_PS - PAST_PS:.2f} ps further, with VALID high", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    bench_main(main)
