"""Whole-converter conversion just past the order threshold"""

import sys

import _path  # noqa: F401
from model.sample import trim
from sawvern.decoder import FIRE_LATENCY, DecodeError, decode
from sawvern.spice import Context, SimulationError, bench_main, run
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


def first_edge_taken(context, code, interval_ps):
    """True when the STOP edge `interval_ps` after START launched the fast ring."""
    stimulus = Stimulus(reset_release=RESET_RELEASE, starts=(STOP - interval_ps * 1e-3,), stop_clock=True)
    end = STOP + TAIL
    controls = [f"meas tran launched max v(xdut.launch_f) from={STOP}n to={end}n"]
    deck = top_deck(context, f"order threshold, STOP {interval_ps:.4f} ps after START", code, stimulus, end,
                    controls, saved=["v(xdut.launch_f)"])
    name = f"order_{interval_ps:08.4f}ps".replace(".", "p")
    return run(context, name, deck, ["launched"])["launched"] > context.vdd / 2


def main():
    context = Context.from_environment()
    code, trimmed, _ = trim(context)
    print_trim(code, trimmed)
    calibration = calibrate(context, code, trimmed)

    # bisect the whole converter's order threshold
    low, high = BRACKET_PS
    for interval, taken in ((low, False), (high, True)):
        if first_edge_taken(context, code, interval) != taken:
            raise SimulationError(f"the order threshold is not between {low} and {high} ps")
    while high - low > RESOLUTION_PS:
        middle = 0.5 * (low + high)
        if first_edge_taken(context, code, middle):
            high = middle
        else:
            low = middle
        print(f"threshold between {low:.4f} and {high:.4f} ps", flush=True)
    threshold = 0.5 * (low + high)
    print(f"order_threshold_ps = {threshold:.4f}")

    # convert just past it and 2 ps further, with STOP running
    readings = {}
    for step in (PAST_PS, FURTHER_PS):
        interval = (threshold + step) * 1e-3
        result = conversion(context, code, calibration, interval, start=STOP - interval, stop_clock=True)
        launches = result["launches"]
        try:
            reading = decode(result["counts"], calibration, FIRE_LATENCY)
        except DecodeError as error:
            reading = None
            print(f"{step} ps past: {error}", flush=True)
        readings[step] = (reading, result["valid"], launches)
        described = "no reading" if reading is None else (
            f"reading {reading * 1e3:.2f} ps, {(reading - interval) / calibration.lsb:+.2f} LSB from this STOP edge")
        print(f"{step} ps past the threshold: {result['counts']}, VALID {int(result['valid'])}, "
              f"slow ring launched {launches['slow']} times, fast ring {launches['fast']} times, {described}",
              flush=True)

    # just past the threshold: each ring launched once and the reading within one LSB, or VALID low
    reading, valid, launches = readings[PAST_PS]
    further = readings[FURTHER_PS][0]
    if not valid:
        print("just past the threshold VALID is low")
        return 0
    if further is None or reading is None:
        print("a conversion with VALID high gave no reading", file=sys.stderr)
        return 1
    difference = (reading - further) / calibration.lsb
    print(f"order_reading_diff_lsb = {difference:.3f}")
    if launches != {"slow": 1, "fast": 1} or abs(difference) > 1:
        print(f"just past the threshold: launches {launches}, reading {difference:+.2f} LSB from the one "
              f"{FURTHER_PS - PAST_PS:.2f} ps further, with VALID high", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    bench_main(main)
