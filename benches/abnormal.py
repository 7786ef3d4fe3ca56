"""Return to READY after abnormal inputs"""

import sys
from concurrent.futures import ThreadPoolExecutor

import _path  # noqa: F401
from sawvern.spice import Context, bench_main, run
from sawvern.top import SWEEP_RUNS, Stimulus, top_deck

EVENT = 10.3
END = EVENT + 85.0
# no coincidence comes in these cases, so any mid-range code serves
TRIM_CODE = 12


def case_stimulus(name, vdd):
    if name == "stop_first":
        return Stimulus(starts=(EVENT,), stops=(EVENT - 0.02,))
    if name == "start_alone":
        return Stimulus(starts=(EVENT,))
    # a runt: half the supply for 150 ps, with 100 ps edges
    runt = f"0 0 {EVENT - 0.05:.3f}n 0 {EVENT + 0.05:.3f}n {vdd / 2} {EVENT + 0.2:.3f}n {vdd / 2} {EVENT + 0.3:.3f}n 0"
    return Stimulus(start_pwl=runt)


def one_case(context, name):
    half = context.vdd / 2
    controls = [
        f"meas tran t_ready when v(ready)={half} rise=1 td={EVENT + 1}n",
        f"meas tran ready_low min v(ready) from={EVENT}n to={END}n",
        f"meas tran launched max v(xdut.launch_s) from={EVENT}n to={END}n",
        f"meas tran valid_high max v(valid) from={EVENT}n to={END}n",
    ]
    deck = top_deck(context, f"abnormal input, {name}", TRIM_CODE, case_stimulus(name, context.vdd), END, controls)
    values = run(context, name, deck, ["t_ready", "ready_low", "launched", "valid_high"], optional=("t_ready",))
    went_low = values["ready_low"] < half
    if went_low and "t_ready" not in values:
        return name, None, values
    ready_ns = values["t_ready"] * 1e9 - EVENT if went_low else 0.0
    return name, ready_ns, values


def main():
    context = Context.from_environment()
    cases = ("stop_first", "start_alone", "runt_start")
    with ThreadPoolExecutor(max_workers=SWEEP_RUNS) as pool:
        results = list(pool.map(lambda name: one_case(context, name), cases))
    status = 0
    for name, ready_ns, values in results:
        half = context.vdd / 2
        print(f"{name}: slow ring launched {values['launched'] > half}, "
              f"VALID high at any time {values['valid_high'] > half}", flush=True)
        if ready_ns is None:
            print(f"{name}: READY did not return within {END - EVENT:.0f} ns", file=sys.stderr)
            status = 1
            continue
        print(f"{name}_ready_ns = {ready_ns:.2f}")
        print(f"{name}_valid = {1 if values['valid_high'] > half else 0}")
    return status


if __name__ == "__main__":
    bench_main(main)
