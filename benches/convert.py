"""Whole-converter conversion bench"""

import argparse
import sys

import _path  # noqa: F401
from model.sample import trim
from sawvern.decoder import FIRE_LATENCY, DecodeError, code_across, decode, latency_window, ring_laps
from sawvern.spice import Context, bench_main
from sawvern.top import PARALLEL_RUNS, TRIM_TARGET, calibrate, conversions, print_trim

INTERVALS = (0.1, 2.5, 4.9)
# the third rising edge of the STOP clock, which leaves START 5.1 ns or more after the CLK edge that arms
STOP_EDGE = 12.5


def report_nodes(interval, counts, calibration, nodes):
    """Compare POS and the decoded laps with the coincidence read from the ring nodes."""
    if nodes is None:
        print(f"interval {interval} ns: the ring-node edges show no coincidence", flush=True)
        return
    (slow_laps, slow_counter), (fast_laps, fast_counter) = ring_laps(counts, calibration, FIRE_LATENCY)
    print(f"interval {interval} ns: ring nodes give node {nodes['position']}, N_S {nodes['slow_laps']}, "
          f"N_F {nodes['fast_laps']} (fast edge {nodes['lead_ps']:.1f} ps ahead, FIRE "
          f"{nodes['fire_latency']:.2f} comparisons after it); the outputs give "
          f"node {counts.position}, N_S {slow_laps} ({slow_counter}), N_F {fast_laps} ({fast_counter})",
          flush=True)
    print(f"launch_offset_ps = {nodes['launch_offset_ps']:.2f}")
    if nodes["position"] != counts.position:
        # a near tie decided slow-first registers one comparison later, with other laps
        print(f"interval {interval} ns: POS is not the ring-node coincidence, so no latency window is taken",
              flush=True)
        return
    window = latency_window(counts, calibration, (nodes["slow_laps"], nodes["fast_laps"]))
    if window is None:
        print(f"interval {interval} ns: FIRE_LATENCY {FIRE_LATENCY} does not decode the ring-node laps", flush=True)
        return
    print(f"interval {interval} ns: assumed FIRE latencies from {window[0]:.2f} to {window[1]:.2f} "
          "decode the ring-node laps", flush=True)
    print(f"gate_margin = {min(FIRE_LATENCY - window[0], window[1] - FIRE_LATENCY):.2f}")


def convert_at(context, code, trimmed, sample, intervals, step, parallel, stop_edge):
    """Calibrate at `code` and convert `intervals`; returns what failed."""
    calibration = calibrate(context, code, trimmed, step=step)
    model = sample.converter(code, trimmed)
    failures = []
    for interval, result in zip(intervals, conversions(context, code, calibration, intervals,
                                                       parallel=parallel, step=step, stop_edge=stop_edge)):
        counts = result["counts"]
        print(f"interval {interval} ns: {counts}, valid {result['valid']}, "
              f"DONE {result['done_ns']:.2f} ns after STOP", flush=True)
        report_nodes(interval, counts, calibration, result["nodes"])
        if not result["valid"]:
            failures.append(f"code {code}, {interval} ns: VALID low")
            continue
        try:
            reading = decode(counts, calibration, FIRE_LATENCY)
        except DecodeError as error:
            failures.append(f"code {code}, {interval} ns: {error}")
            continue
        error_lsb = (reading - interval) / calibration.lsb
        print(f"reading_ns = {reading:.5f}")
        print(f"error_lsb = {error_lsb:.3f}")
        print(f"code {code}, interval {interval} ns: POS {counts.position}, reads {reading:.5f} ns, "
              f"{error_lsb:+.3f} LSB (maximum step {step * 1e3:g} ps)", flush=True)

        # the model's reading of the same interval, noiseless, with its own calibration
        predicted = model.reading(interval, coded=False)
        print(f"interval {interval} ns: the model reads {predicted:.5f} ns, "
              f"{(predicted - interval) / trimmed.lsb:+.3f} LSB", flush=True)
        print(f"model_diff_lsb = {(reading - predicted) / calibration.lsb:.3f}")
    return failures


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--residues", action="store_true",
                        help="convert a slow lap plus 0.6 ns and three LSB under two slow laps instead")
    parser.add_argument("--step", type=float, default=20.0,
                        help="maximum time step of the calibration and conversion runs, in ps")
    parser.add_argument("--across", action="store_true",
                        help="convert again at the neighbouring TRIM code whose LSB lies across the target")
    parser.add_argument("--parallel", type=int, default=PARALLEL_RUNS,
                        help="conversions run side by side (a bench that runs alone)")
    parser.add_argument("--stop-clock", action="store_true",
                        help=f"drive STOP as the running 200 MHz clock, each START the interval before its rising "
                             f"edge at {STOP_EDGE} ns")
    args = parser.parse_args()
    if not 0 < args.step <= 20.0:
        parser.error(f"a maximum step of {args.step} ps is not in (0, 20]")
    step = args.step * 1e-3
    context = Context.from_environment()

    # trim by the model's search, then calibrate the periods over whole relative laps
    code, trimmed, sample = trim(context)
    print_trim(code, trimmed)
    codes = [(code, trimmed)]
    if args.across:
        other = code_across(code, trimmed.lsb, TRIM_TARGET)
        if other is None:
            print(f"code {code} has no neighbour across the target", file=sys.stderr)
            return 1
        other_trimmed = sample.search.measured(other)
        print(f"code {other}, across the target: the model's LSB {other_trimmed.lsb * 1e3:.3f} ps", flush=True)
        codes.append((other, other_trimmed))
    intervals = INTERVALS
    if args.residues:
        intervals = (round(trimmed.slow_period + 0.6, 4), round(2 * trimmed.slow_period - 3 * trimmed.lsb, 4))

    # convert the test intervals, gain-corrected by the calibrated periods
    failures = []
    for each, each_trimmed in codes:
        failures += convert_at(context, each, each_trimmed, sample, intervals, step, args.parallel,
                               STOP_EDGE if args.stop_clock else None)
    if failures:
        print("conversion failed: " + "; ".join(failures), file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    bench_main(main)
