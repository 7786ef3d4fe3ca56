"""Average power at 10 MS/s"""


import _path  # noqa: F401
from sawvern.spice import Context, bench_main, run
from sawvern.top import Stimulus, top_deck, trim_search

PERIOD = 100.0
FIRST = 25.3
CYCLES = 3
INTERVAL = 4.9


def main():
    context = Context.from_environment()
    code, _ = trim_search(context)

    # idle after reset, then a 4.9 ns conversion every 100 ns with CLK running
    starts = tuple(FIRST + PERIOD * n for n in range(CYCLES))
    stops = tuple(start + INTERVAL for start in starts)
    stimulus = Stimulus(starts=starts, stops=stops)
    end = FIRST + PERIOD * CYCLES
    controls = [
        "meas tran idle_a avg i(vsupply) from=12n to=22n",
        f"meas tran busy_a avg i(vsupply) from={FIRST - 0.3}n to={end - 0.3}n",
        f"meas tran done_count when v(done)={context.vdd / 2} rise=3",
    ]
    deck = top_deck(context, "average power at 10 MS/s", code, stimulus, end + 1.0, controls)
    values = run(context, "power", deck, ["idle_a", "busy_a", "done_count"])
    print(f"idle_ua = {-values['idle_a'] * 1e6:.2f}")
    print(f"average_mw = {-values['busy_a'] * context.vdd * 1e3:.4f}")
    return 0


if __name__ == "__main__":
    bench_main(main)
