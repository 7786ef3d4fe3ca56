"""Qualifier launches just past the order threshold"""

import sys

import _path  # noqa: F401
from sawvern.launches import read_launches, stop_rises
from sawvern.spice import ROOT, Context, Session, SimulationError, bench_main, retrying
from sawvern.waveforms import edges, read_table

START = 1.0
PERIOD = 5.0
EDGE = 0.1
# STOP this far after START is taken at once, and times the on-time launch
ON_TIME_INTERVAL = 1.0
# the bisection starts from this bracket and stops under the resolution
BRACKET_PS = (0.0, 100.0)
RESOLUTION_PS = 0.01
STEPS_PS = (0.01, 0.03, 0.1, 0.3, 1.0, 2.0)
# a launch must come within one LSB of an on-time launch
LSB_PS = 20.0
# room after a STOP edge for its launch and any late one
TAIL = 2.5
# the order mutex's START grant and the STOP line end, for the margin between them
SAVED = ("v(stop_pin)", "v(launch_f)", "v(xqualifier.start_first)", "v(xqualifier.stop_d)")


def netlist(context):
    vdd = context.vdd
    lines = [f"* qualifier near its order threshold, {context.corner}", ".option klu"] + context.includes()
    lines += [f".include {ROOT / 'circuits/ring_slow.spice'}", f".include {ROOT / 'circuits/ring_fast.spice'}"]
    lines += [".param interval=1n", f"vsupply vdd 0 {vdd}"]

    # START once, STOP as the running 200 MHz clock, each through 50 ohm
    lines.append(f"vstart start_source 0 pwl(0 0 {START - EDGE / 2}n 0 {START + EDGE / 2}n {vdd} "
                 f"{START + 3 - EDGE / 2}n {vdd} {START + 3 + EDGE / 2}n 0)")
    # PWL rather than PULSE, whose repeated breakpoints stalled the time step at the second edge
    points = ["0 0"]
    for cycle in range(2):
        first = START + cycle * PERIOD - EDGE / 2
        points += [f"{{{first:.4f}n+interval}} 0", f"{{{first + EDGE:.4f}n+interval}} {vdd}",
                   f"{{{first + PERIOD / 2:.4f}n+interval}} {vdd}", f"{{{first + PERIOD / 2 + EDGE:.4f}n+interval}} 0"]
    lines.append(f"vstop stop_source 0 pwl({' '.join(points)})")
    lines.append(f"varm arm_source 0 pwl(0 0 0.25n 0 0.35n {vdd})")
    lines.append("vfree free_source 0 0")
    for name in ("start", "stop", "arm", "free"):
        lines.append(f"r{name} {name}_source {name}_pin 50")

    # ARM comes from the detect's buf_2
    lines.append("xarm arm_pin 0 0 vdd vdd arm sky130_fd_sc_hd__buf_2")
    lines.append("xqualifier start_pin stop_pin arm free_pin launch_s launch_f vdd 0 qualifier")

    # each launch drives its ring's first stage, the control's catch flop and about 10 fF of wire
    lines.append("xslow vdd launch_s slow_0 vdd vdd 0 ring_slow_stage")
    lines.append("xfast vdd launch_f fast_0 vdd 0 ring_fast_stage")
    for ring in ("s", "f"):
        lines.append(f"xcatch_{ring} launch_{ring} vdd vdd 0 0 vdd vdd caught_{ring} sky130_fd_sc_hd__dfrtp_1")
        lines.append(f"cwire_{ring} launch_{ring} 0 10f")
    lines.append(f".save {' '.join(SAVED)}")
    return "\n".join(lines + [".end", ""])


def grant_margin(times, table, vdd, launches, on_time):
    """START grant to the rise of the STOP line end that the first launch followed, in ps.

    Negative when the grant came after the line end; None without a launch or a grant.
    """
    grants = [t for t, level in edges(times, table["v(xqualifier.start_first)"], vdd / 2) if level == 1]
    if not grants or not launches.rises:
        return None
    stop, late = launches.rises[0]
    launch = stop + on_time + late
    line = [t for t, level in edges(times, table["v(xqualifier.stop_d)"], vdd / 2) if level == 1 and t < launch + 1]
    return line[-1] - grants[0] if line else None


class Bench:
    def __init__(self, context):
        self.context = context
        self.runs = 0
        self.on_time = 0.0
        self.open()

    def open(self):
        self.session = Session(self.context, f"order_{self.runs:02d}", netlist(self.context))
        self.session.command("set wr_singlescale")
        self.session.command("set wr_vecnames")

    def run(self, interval_ps, edges=2):
        """Launch edges with STOP `interval_ps` after START, and the STOP edges, in ps.

        The run ends after the launch room of the first STOP edge or of the second.
        """
        self.runs += 1
        end = START + interval_ps * 1e-3 + (edges - 1) * PERIOD + TAIL
        name = f"run{self.runs:02d}.txt"

        def simulate(step, shift):
            self.session.command(f"alterparam interval = {(interval_ps + shift) * 1e-12:.9e}")
            self.session.command("reset")
            try:
                self.session.command(f"tran 2p {end:.4f}n" + ("" if step == 2 else f" 0 {step:g}p"))
            except SimulationError:
                # a session whose analysis failed takes no further one
                self.open()
                raise

        retrying(simulate, 2, f"interval {interval_ps:.4f} ps")
        self.session.command(f"wrdata {name} {' '.join(SAVED)}")
        table = read_table(self.session.folder / name)
        times = table["time"] * 1e12
        vdd = self.context.vdd
        launches = read_launches(times, table["v(launch_f)"], table["v(stop_pin)"], vdd, self.on_time)
        self.margin = grant_margin(times, table, vdd, launches, self.on_time)
        return launches, stop_rises(times, table["v(stop_pin)"], vdd)

    def close(self):
        self.session.close()


def main():
    context = Context.from_environment()
    bench = Bench(context)
    try:
        # time an on-time launch
        launches, stops = bench.run(ON_TIME_INTERVAL * 1e3)
        if len(launches.rises) != 1 or not launches.first_edge_taken(stops):
            raise SimulationError(f"STOP {ON_TIME_INTERVAL} ns after START did not launch once at its edge")
        bench.on_time = launches.rises[0][1]
        print(f"stop_to_launch_ps = {bench.on_time:.2f}")

        # bisect the order threshold
        low, high = BRACKET_PS
        for interval, taken in ((low, False), (high, True)):
            launches, stops = bench.run(interval, edges=1)
            if launches.first_edge_taken(stops) != taken:
                raise SimulationError(f"the order threshold is not between {low} and {high} ps")
        print(f"progress: bisecting the order threshold to {RESOLUTION_PS} ps", flush=True)
        while high - low > RESOLUTION_PS:
            middle = 0.5 * (low + high)
            launches, stops = bench.run(middle, edges=1)
            if launches.first_edge_taken(stops):
                high = middle
            else:
                low = middle
        threshold = 0.5 * (low + high)
        print(f"order_threshold_ps = {threshold:.4f}")

        # step STOP past it
        print(f"{'past threshold ps':>17} {'edges':>5} {'grant margin ps':>15}  launches (STOP edge, late ps)")
        for step in STEPS_PS:
            launches, stops = bench.run(threshold + step)
            described = ", ".join(f"{'first' if stop == stops[0] else 'next'} {late:+.2f}"
                                  for stop, late in launches.rises)
            margin = "none" if bench.margin is None else f"{bench.margin:.1f}"
            print(f"{step:17.2f} {launches.edges:5d} {margin:>15}  {described or 'none'}", flush=True)
            print(f"launch_edges = {launches.edges}")
            for _, late in launches.rises:
                print(f"launch_late_ps = {late:.3f}")
            if launches.edges != 1 or any(abs(late) > LSB_PS for _, late in launches.rises):
                print(f"{step} ps past the threshold: not one launch within {LSB_PS:.0f} ps of on time",
                      file=sys.stderr, flush=True)
    finally:
        bench.close()
    return 0


if __name__ == "__main__":
    bench_main(main)
