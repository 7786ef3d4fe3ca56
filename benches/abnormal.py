"""Return to READY after abnormal inputs"""

import sys
from concurrent.futures import ThreadPoolExecutor

import _path  # noqa: F401
from sawvern.decoder import FIRE_LATENCY, Counts, DecodeError, decode
from sawvern.spice import Context, bench_main, run
from sawvern.top import CLOCK_PERIOD, OUTPUTS, SWEEP_RUNS, Stimulus, calibrate, print_trim, top_deck, trim_search

EVENT = 10.3
END = EVENT + 85.0
READY_LIMIT_NS = 80.0
# a STOP edge this long before START, then the next STOP one CLK period after the first
EARLY_STOP = 0.3
ERROR_LIMIT_LSB = 1.5
CASES = ("stop_first", "start_alone", "runt_start", "runt_then_stop", "stop_start_stop")


def runt_pwl(vdd):
    """Half the supply for 150 ps, with 100 ps edges."""
    return (f"0 0 {EVENT - 0.05:.3f}n 0 {EVENT + 0.05:.3f}n {vdd / 2} {EVENT + 0.2:.3f}n {vdd / 2} "
            f"{EVENT + 0.3:.3f}n 0")


def case_stimulus(name, vdd):
    if name == "stop_first":
        return Stimulus(starts=(EVENT,), stops=(EVENT - 0.02,))
    if name == "start_alone":
        return Stimulus(starts=(EVENT,))
    if name == "runt_start":
        return Stimulus(start_pwl=runt_pwl(vdd))
    if name == "runt_then_stop":
        return Stimulus(start_pwl=runt_pwl(vdd), stops=(EVENT + 2.0,))
    if name == "stop_start_stop":
        return Stimulus(starts=(EVENT + EARLY_STOP,), stops=(EVENT, EVENT + CLOCK_PERIOD))
    raise ValueError(f"unknown case {name}")


def one_case(context, code, name):
    half = context.vdd / 2
    controls = [
        f"meas tran t_ready when v(ready)={half} rise=1 td={EVENT + 1}n",
        f"meas tran ready_low min v(ready) from={EVENT}n to={END}n",
        f"meas tran launched max v(xdut.launch_s) from={EVENT}n to={END}n",
        f"meas tran fast_low min v(xdut.xcore.f0) from={EVENT}n to={END}n",
        f"meas tran valid_high max v(valid) from={EVENT}n to={END}n",
    ]
    names = ["t_ready", "ready_low", "launched", "fast_low", "valid_high"]
    optional = ("t_ready",)

    # read the outputs 1 ns into DONE
    if name == "stop_start_stop":
        controls += [f"meas tran t_done when v(done)={half} rise=1 td={EVENT}n", "let t_sample = t_done + 1e-9"]
        names.append("t_done")
        for output in OUTPUTS:
            if output not in ("DONE", "READY"):
                controls.append(f"meas tran b_{output.lower()} find v({output.lower()}) at=$&t_sample")
                names.append(f"b_{output.lower()}")
    deck = top_deck(context, f"abnormal input, {name}", code, case_stimulus(name, context.vdd), END, controls)
    values = run(context, name, deck, names, optional=optional)
    values["slow_ran"] = values["launched"] > half
    # the fast ring's node 0 rests high and falls at launch
    values["fast_ran"] = values["fast_low"] < half
    values["went_low"] = values["ready_low"] < half
    values["ready_ns"] = None
    if not values["went_low"]:
        values["ready_ns"] = 0.0
    elif "t_ready" in values:
        values["ready_ns"] = values["t_ready"] * 1e9 - EVENT
    if name == "stop_start_stop":
        bits = {output: values[f"b_{output.lower()}"] > half for output in OUTPUTS if output not in ("DONE", "READY")}

        def word(prefix, width):
            return sum(1 << bit for bit in range(width) if bits[f"{prefix}{bit}"])

        values["counts"] = Counts(slow_rise=word("NS_R", 6), slow_fall=word("NS_F", 6), fast_rise=word("NF_R", 6),
                                  fast_fall=word("NF_F", 6), position=word("POS", 3))
    return name, values


def judge(name, values, calibration, vdd):
    """Problems found in one case, empty when it behaved."""
    problems = []
    valid = values["valid_high"] > vdd / 2
    if values["ready_ns"] is None:
        problems.append(f"READY did not return within {END - EVENT:.0f} ns")
    elif values["ready_ns"] > READY_LIMIT_NS:
        problems.append(f"READY back {values['ready_ns']:.1f} ns after the event, over {READY_LIMIT_NS:.0f} ns")
    if values["fast_ran"] and not values["slow_ran"]:
        problems.append("the fast ring ran without the slow ring")
    if name != "stop_start_stop":
        if valid:
            problems.append("VALID rose")
        return problems
    if not valid:
        problems.append("VALID stayed low")
        return problems
    try:
        reading = decode(values["counts"], calibration, FIRE_LATENCY)
    except DecodeError as error:
        problems.append(f"counts do not decode: {error}")
        return problems
    interval = CLOCK_PERIOD - EARLY_STOP
    error_lsb = (reading - interval) / calibration.lsb
    values["reading_ns"] = reading
    values["error_lsb"] = error_lsb
    if abs(error_lsb) > ERROR_LIMIT_LSB:
        problems.append(f"reading {reading:.4f} ns is {error_lsb:+.2f} LSB from START to the second STOP "
                        f"({interval:.2f} ns)")
    return problems


def main():
    context = Context.from_environment()

    # trim first, so that the STOP, START, STOP reading can be decoded
    code, trimmed = trim_search(context)
    print_trim(code, trimmed)
    calibration = calibrate(context, code, trimmed)

    with ThreadPoolExecutor(max_workers=SWEEP_RUNS) as pool:
        results = list(pool.map(lambda name: one_case(context, code, name), CASES))
    status = 0
    for name, values in results:
        print(f"{name}: slow ring launched {values['slow_ran']}, fast ring launched {values['fast_ran']}, "
              f"VALID high at any time {values['valid_high'] > context.vdd / 2}", flush=True)
        problems = judge(name, values, calibration, context.vdd)
        if "reading_ns" in values:
            print(f"{name}: {values['counts']}, reading {values['reading_ns']:.4f} ns, "
                  f"{values['error_lsb']:+.2f} LSB from START to the second STOP", flush=True)
        if values["ready_ns"] is not None:
            print(f"{name}_ready_ns = {values['ready_ns']:.2f}")
        print(f"{name}_valid = {1 if values['valid_high'] > context.vdd / 2 else 0}")
        for problem in problems:
            print(f"{name}: FAIL {problem}", file=sys.stderr, flush=True)
            status = 1
    return status


if __name__ == "__main__":
    bench_main(main)
