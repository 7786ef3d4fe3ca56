"""Average power at 10 MS/s"""


import _path  # noqa: F401
from model.sample import trim
from sawvern.spice import Context, SimulationError, bench_main, run
from sawvern.top import CLOCK_PERIOD, Stimulus, top_deck

PERIOD = 100.0
INTERVAL = 4.9
# STOP is the local 200 MHz clock of the application, running throughout, and START comes 4.9 ns
# before its rising edge at 27.5 ns
START = 27.5 - INTERVAL
IDLE_FROM = START - 0.3 - 2 * CLOCK_PERIOD
# conversion, DONE, clear and re-arm fit in fourteen CLK cycles from START
# On the drawn core a 4.9 ns interval at tt can catch up for about 14 ns, and READY then came back
# 47.6 ns after START, past a ten-cycle window.
WINDOW = 14 * CLOCK_PERIOD


def main():
    context = Context.from_environment()
    code, _, _ = trim(context)

    # idle after reset, then one 4.9 ns conversion with CLK and STOP running
    # Only the conversion window is simulated. The rest of the 100 ns cycle is idle and
    # periodic in CLK and STOP, so its energy is the idle power measured over two CLK cycles before
    # START, with the STOP edges that the armed converter rejects.
    window_from = START - 0.3
    window_to = window_from + WINDOW
    stimulus = Stimulus(starts=(START,), stop_clock=True)
    half = context.vdd / 2
    controls = [
        f"meas tran idle_a avg i(vsupply) from={IDLE_FROM}n to={window_from}n",
        f"meas tran busy_a avg i(vsupply) from={window_from}n to={window_to}n",
        f"meas tran t_done when v(done)={half} rise=1 td={START}n",
        f"meas tran t_ready when v(ready)={half} rise=1 td={START + INTERVAL}n",
    ]
    deck = top_deck(context, "average power at 10 MS/s", code, stimulus, window_to + 0.2, controls)
    values = run(context, "power", deck, ["idle_a", "busy_a", "t_done", "t_ready"])

    # the converter must be idle again a CLK cycle before the window closes
    ready = values["t_ready"] * 1e9
    if ready > window_to - CLOCK_PERIOD:
        raise SimulationError(f"READY came back at {ready:.2f} ns, too late for the {WINDOW:.0f} ns window")
    idle = -values["idle_a"]
    busy = -values["busy_a"]
    average = (busy * WINDOW + idle * (PERIOD - WINDOW)) / PERIOD
    print(f"READY back {ready - START - INTERVAL:.2f} ns after STOP", flush=True)
    print(f"idle_ua = {idle * 1e6:.2f}")
    print(f"window_ua = {busy * 1e6:.2f}")
    print(f"average_mw = {average * context.vdd * 1e3:.4f}")
    return 0


if __name__ == "__main__":
    bench_main(main)
