"""Whole converter in FREE mode"""

import sys

import _path  # noqa: F401
from sawvern.decoder import FIRE_LATENCY, Calibration, Counts, DecodeError, decode
from sawvern.free import COLUMNS, read_free_run
from sawvern.spice import Context, SimulationError, bench_main, run
from sawvern.top import CLOCK_PERIOD, OUTPUTS, Stimulus, catch_up, print_trim, top_deck, trim_search
from sawvern.waveforms import WaveformError

FREE_RISE = 10.3
FREE_HIGH = 160.0
# START comes two CLK cycles after FREE falls, and a short interval catches up quickly
START_AFTER = 10.0
INTERVAL = 0.1


def main():
    context = Context.from_environment()
    half = context.vdd / 2

    # trim first, as the calibration runs FREE at the searched code
    code, trimmed = trim_search(context)
    print_trim(code, trimmed)

    # arm, hold FREE for 160 ns, then convert once
    free_fall = FREE_RISE + FREE_HIGH
    start = free_fall + START_AFTER
    stop = start + INTERVAL
    stimulus = Stimulus(free_edges=(FREE_RISE, free_fall), starts=(start,), stops=(stop,))
    controls = [f"meas tran t_done when v(done)={half} rise=1 td={start}n", "let t_sample = t_done + 1e-9"]
    names = ["t_done"]
    for name in OUTPUTS:
        if name not in ("DONE", "READY"):
            controls.append(f"meas tran b_{name.lower()} find v({name.lower()}) at=$&t_sample")
            names.append(f"b_{name.lower()}")
    controls += ["set wr_singlescale", "set wr_vecnames", "wrdata free.txt " + " ".join(COLUMNS)]
    saved = sorted(set(COLUMNS) | {f"v({name.lower()})" for name in OUTPUTS})
    latency = (FIRE_LATENCY + 4) * trimmed.fast_period / 7
    end = stop + catch_up(trimmed, INTERVAL) + latency + 4 * CLOCK_PERIOD
    deck = top_deck(context, f"FREE for {FREE_HIGH:.0f} ns, code {code}", code, stimulus, end, controls,
                    saved=saved)
    values = run(context, "free", deck, names)
    try:
        window = read_free_run(context.folder / "free" / "free.txt", half)
        periods = {ring: window.period(ring) for ring in ("slow", "fast")}
    except (OSError, WaveformError) as error:
        raise SimulationError(f"FREE waveforms: {error}") from error

    # outputs and rings while FREE was high
    span = window.free_fall - window.free_rise
    print(f"FREE high from {window.free_rise:.2f} to {window.free_fall:.2f} ns", flush=True)
    for output, rises in window.rises.items():
        print(f"{output.lower()}_rises = {rises}")
    print(f"ready_peak_v = {window.ready_peak:.3f}")
    print(f"launch_skew_ps = {window.launch_skew * 1e3:.2f}")
    for ring in ("slow", "fast"):
        print(f"{ring}_rises = {window.count(ring)}")
        print(f"{ring}_period_ns = {periods[ring]:.5f}")
    free_run = Calibration(periods["slow"], periods["fast"])
    print(f"free_lsb_ps = {free_run.lsb * 1e3:.3f}")
    problems = [f"{output} rose {rises} times while FREE was high" for output, rises in window.rises.items() if rises]
    try:
        free_run.check()
    except DecodeError as error:
        problems.append(f"free-running periods: {error}")
    print(f"{window.count('slow')} slow and {window.count('fast')} fast node-0 rises in {span:.1f} ns; "
          f"the trim search timed T_S {trimmed.slow_period:.5f} and T_F {trimmed.fast_period:.5f} ns "
          "over three laps after a common launch", flush=True)

    # the re-arm after FREE and one conversion
    if window.ready_peak > half:
        problems.append(f"READY reached {window.ready_peak:.2f} V while FREE was high")
    if window.ready_back is None:
        problems.append("READY did not rise after FREE fell")
    else:
        print(f"ready_after_free_ns = {window.ready_back - window.free_fall:.2f}")
        if window.ready_back - window.free_fall > 2 * CLOCK_PERIOD:
            problems.append(f"READY came {window.ready_back - window.free_fall:.2f} ns after FREE fell")
    bits = {name: values[f"b_{name.lower()}"] > half for name in OUTPUTS if name not in ("DONE", "READY")}

    def word(prefix, width):
        return sum(1 << bit for bit in range(width) if bits[f"{prefix}{bit}"])

    counts = Counts(slow_rise=word("NS_R", 6), slow_fall=word("NS_F", 6), fast_rise=word("NF_R", 6),
                    fast_fall=word("NF_F", 6), position=word("POS", 3))
    print(f"conversion of {INTERVAL} ns after FREE: {counts}, valid {bits['VALID']}, "
          f"DONE {values['t_done'] * 1e9 - stop:.2f} ns after STOP", flush=True)
    if not bits["VALID"]:
        problems.append("VALID low at the conversion after FREE")
    else:
        try:
            reading = decode(counts, trimmed, FIRE_LATENCY)
            print(f"after_free_error_lsb = {(reading - INTERVAL) / trimmed.lsb:.3f}")
        except DecodeError as error:
            problems.append(f"the conversion after FREE does not decode: {error}")
    for problem in problems:
        print(f"free: FAIL {problem}", file=sys.stderr, flush=True)
    return 1 if problems else 0


if __name__ == "__main__":
    bench_main(main)
