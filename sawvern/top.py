"""Whole-converter testbench decks"""

import math
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass

from .decoder import FIRE_LATENCY, Calibration, Counts, search_code
from .events import NODES, Converter
from .spice import SimulationError, run
from .waveforms import WaveformError, edges, launch_time, read_table

COUNTERS = ("NS_R", "NS_F", "NF_R", "NF_F")
OUTPUTS = ([f"{name}{bit}" for name in COUNTERS for bit in range(6)]
           + ["POS0", "POS1", "POS2", "DONE", "READY", "VALID"])
CLOCK_PERIOD = 5.0
EDGE = 0.1
SOURCE_OHMS = 50
TRIM_TARGET = 0.020
RING_NODES = [f"v(xdut.xcore.{ring}{k})" for ring in "sf" for k in range(7)]
# room for five slow laps of up to 2 ns after FREE rises
RING_WINDOW = 16.0
# relative laps that the gain calibration spans
CALIBRATION_BEATS = 2
# A whole-converter ngspice run holds about 1.9 GB before it saves any vector, and signoff runs
# every bench and corner at once, so the signed-off benches convert one interval at a time.
# The review sweeps run alone and take three side by side.
PARALLEL_RUNS = 1
SWEEP_RUNS = 3


@dataclass
class Stimulus:
    """Input edges of one run, times in ns (the middle of each 100 ps edge)."""

    reset_release: float = 4.0
    free: bool = False
    # FREE toggles at these times when given, in place of the rise at 1 ns that `free` gives
    free_edges: tuple = ()
    starts: tuple = ()
    stops: tuple = ()
    clock: bool = True
    start_pwl: str = ""
    # STOP is the running 200 MHz clock with CLK's edges, in place of `stops`
    stop_clock: bool = False


def pwl_steps(times, vdd, initial=0.0):
    """PWL points for a level that toggles at each time, 100 ps edges."""
    points = [(0.0, initial)]
    level = initial
    for time in sorted(times):
        points.append((time - EDGE / 2, level))
        level = vdd - level
        points.append((time + EDGE / 2, level))
    # times to 0.1 fs, so that edges a hundredth of a picosecond apart give different decks
    return " ".join(f"{t:.7f}n {v:.4f}" for t, v in points)


def _pulses(times, vdd, width=2.0):
    edges = []
    for time in times:
        edges += [time, time + width]
    return pwl_steps(edges, vdd)


def clock_pwl(stop_time, vdd):
    """A level with CLK's edges until past `stop_time`: rising at 2.5 ns and every 5 ns after."""
    toggles = math.ceil(2 * stop_time / CLOCK_PERIOD)
    return pwl_steps([k * CLOCK_PERIOD / 2 for k in range(1, toggles + 1)], vdd)


def top_deck(context, title, code, stimulus, stop_time, controls, step=0.02, saved=None, pauses=()):
    vdd = context.vdd
    lines = [context.preamble(title)]
    lines.append(f"vsupply vdd 0 {vdd}")

    # logic inputs through 50 ohm with 100 ps edges
    drives = {
        "START": stimulus.start_pwl or _pulses(stimulus.starts, vdd),
        "STOP": clock_pwl(stop_time, vdd) if stimulus.stop_clock else _pulses(stimulus.stops, vdd),
        "RST_N": pwl_steps([stimulus.reset_release], vdd),
        "FREE": pwl_steps(stimulus.free_edges or ([1.0] if stimulus.free else []), vdd),
    }
    for bit in range(5):
        level = vdd if (code >> bit) & 1 else 0.0
        drives[f"TRIM{bit}"] = f"0 {level}"
    for name, pwl in drives.items():
        lines.append(f"v{name.lower()} {name.lower()}_source 0 pwl({pwl})")
        lines.append(f"r{name.lower()} {name.lower()}_source {name.lower()} {SOURCE_OHMS}")
    if stimulus.clock:
        half = CLOCK_PERIOD / 2
        lines.append(f"vclk clk_source 0 pulse(0 {vdd} {half - EDGE / 2}n {EDGE}n {EDGE}n "
                     f"{half - EDGE}n {CLOCK_PERIOD}n)")
    else:
        lines.append("vclk clk_source 0 0")
    lines.append(f"rclk clk_source clk {SOURCE_OHMS}")

    ports = ["start", "stop", "clk", "rst_n", "free"] + [f"trim{b}" for b in range(5)]
    ports += [name.lower() for name in OUTPUTS] + ["vdd", "0"]
    lines.append("xdut " + " ".join(ports) + " sawvern")

    # next-stage loads on the outputs
    for name in OUTPUTS:
        lines.append(f"xload_{name.lower()} {name.lower()} 0 0 vdd vdd {name.lower()}_load "
                     "sky130_fd_sc_hd__inv_1")

    # keep only what the benches read; all vectors of a run take about 2 GB
    if saved is None:
        saved = [f"v({name.lower()})" for name in OUTPUTS] + RING_NODES + [
            "v(xdut.fire)", "v(xdut.launch_s)", "v(xdut.launch_f)", "i(vsupply)"]
    lines.append(".save " + " ".join(saved))

    lines += [".control", "set num_threads=1"] + list(pauses) + [f"tran {step}n {stop_time}n"] + controls
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def print_trim(code, calibration):
    print(f"trim_code = {code}")
    print(f"slow_period_ns = {calibration.slow_period:.5f}")
    print(f"fast_period_ns = {calibration.fast_period:.5f}")
    print(f"lsb_ps = {calibration.lsb * 1e3:.3f}")


def rings_deck(context, code, stop_time, controls, step):
    """Qualifier, trim DAC and core alone, both rings free-running from FREE."""
    vdd = context.vdd
    lines = [context.preamble(f"free-running rings, code {code}")]
    lines.append(f"vsupply vdd 0 {vdd}")
    drives = {"FREE": pwl_steps([1.0], vdd), "START": "0 0", "STOP": "0 0", "ARM": "0 0"}
    for bit in range(5):
        drives[f"TRIM{bit}"] = f"0 {vdd if (code >> bit) & 1 else 0.0}"
    for name, pwl in drives.items():
        lines.append(f"v{name.lower()} {name.lower()}_source 0 pwl({pwl})")
        lines.append(f"r{name.lower()} {name.lower()}_source {name.lower()} {SOURCE_OHMS}")
    lines.append("xqualifier start stop arm free launch_s launch_f vdd 0 qualifier")
    lines.append("xdac trim0 trim1 trim2 trim3 trim4 vbn vdd 0 trim_dac")
    taps = " ".join([f"ts{k}" for k in range(7)] + [f"tf{k}" for k in range(7)] + [f"ff{k}" for k in range(7)])
    lines.append(f"xcore launch_s launch_f vbn cs0 cf0 {taps} vdd 0 core")
    lines.append(".save v(xcore.s0) v(xcore.f0)")
    lines += [".control", "set num_threads=1", f"tran {step}n {stop_time}n"] + controls + [".endc", ".end", ""]
    return "\n".join(lines)


def ring_periods(context, code, step=0.02):
    """Free-running slow and fast periods at one TRIM code, in ns."""
    half = context.vdd / 2
    controls = []
    for ring, node in (("slow", "xcore.s0"), ("fast", "xcore.f0")):
        # skip one settling lap, then time three
        controls.append(f"meas tran {ring}_a when v({node})={half} rise=2")
        controls.append(f"meas tran {ring}_b when v({node})={half} rise=5")
    deck = rings_deck(context, code, 1.0 + RING_WINDOW, controls, step)
    # a heavily starved slow ring may not finish its laps in the window
    values = run(context, f"rings_code{code:02d}", deck, ["slow_a", "slow_b", "fast_a", "fast_b"],
                 optional=("slow_a", "slow_b"))
    if "slow_b" not in values or "slow_a" not in values:
        return None
    slow = (values["slow_b"] - values["slow_a"]) / 3 * 1e9
    fast = (values["fast_b"] - values["fast_a"]) / 3 * 1e9
    return Calibration(slow, fast)


def calibration_laps(trimmed, beats=CALIBRATION_BEATS):
    """Whole laps of each ring that span `beats` relative laps at the trimmed periods."""
    trimmed.check()
    beat = trimmed.slow_period * trimmed.fast_period / (trimmed.slow_period - trimmed.fast_period)
    # round before the ceiling, so that a whole number of laps is not taken one lap up
    return {ring: math.ceil(round(beats * beat / period, 6))
            for ring, period in (("slow", trimmed.slow_period), ("fast", trimmed.fast_period))}


def periods_from_times(values, laps):
    """Calibration from the first and last timed rise of each ring, times in s."""
    periods = {}
    for ring in ("slow", "fast"):
        first, last = values.get(f"{ring}_a"), values.get(f"{ring}_b")
        if not isinstance(first, float) or not isinstance(last, float):
            raise SimulationError(f"the {ring} ring has no timed rises: {first!r}, {last!r}")
        periods[ring] = (last - first) / laps[ring] * 1e9
    calibration = Calibration(periods["slow"], periods["fast"])
    calibration.check()
    return calibration


def calibrate(context, code, trimmed, beats=CALIBRATION_BEATS, step=0.02):
    """Ring periods over whole relative laps of the free-running rings, in ns.

    The start-up calibration counts both rings over a long window, in which the rings slip
    through every phase, so their periods are averaged over every arbiter state. The trim
    search times three laps after a common launch, where every fast input wins.
    """
    half = context.vdd / 2
    laps = calibration_laps(trimmed, beats)
    controls = []
    for ring, node in (("slow", "xcore.s0"), ("fast", "xcore.f0")):
        controls.append(f"meas tran {ring}_a when v({node})={half} rise=2")
        controls.append(f"meas tran {ring}_b when v({node})={half} rise={2 + laps[ring]}")
    stop = 1.0 + (laps["slow"] + 3) * trimmed.slow_period
    deck = rings_deck(context, code, stop, controls, step)
    values = run(context, f"calibration_code{code:02d}", deck, ["slow_a", "slow_b", "fast_a", "fast_b"])
    calibration = periods_from_times(values, laps)
    print(f"calibrated over {laps['slow']} slow and {laps['fast']} fast laps", flush=True)
    print(f"calibrated_slow_period_ns = {calibration.slow_period:.5f}")
    print(f"calibrated_fast_period_ns = {calibration.fast_period:.5f}")
    print(f"calibrated_lsb_ps = {calibration.lsb * 1e3:.3f}")
    return calibration


def trim_search(context, target=TRIM_TARGET):
    """TRIM code whose LSB lies nearest the target, by bisection on transistors."""
    measured = {}

    def lsb(code):
        if code not in measured:
            measured[code] = ring_periods(context, code)
            cal = measured[code]
            if cal is None:
                print(f"code {code:2d}: slow ring under five laps in the window", flush=True)
            else:
                print(f"code {code:2d}: T_S {cal.slow_period:.4f} ns  T_F {cal.fast_period:.4f} ns  "
                      f"LSB {cal.lsb * 1e3:.2f} ps", flush=True)
        return math.inf if measured[code] is None else measured[code].lsb

    best = search_code(lsb, target)
    if measured[best] is None:
        raise SimulationError(f"no TRIM code brings the LSB near {target * 1e3:.0f} ps")
    return best, measured[best]


def catch_up(calibration, interval):
    """STOP to the coincidence edge, in ns, for ideal rings."""
    lsb = calibration.lsb
    residue = interval % calibration.slow_period
    comparisons = math.ceil(residue / lsb)
    # a residue under one LSB is blanked and caught a relative lap later
    if comparisons <= 1:
        comparisons += math.ceil(calibration.slow_period / lsb)
    return (comparisons + 1) * calibration.fast_period / 7


# RST_N rises 1.45 ns before the first CLK rise, which arms the converter, and START follows that
# edge by 2.85 ns. Every ns of the run costs about as much before START as after it, because the
# 20 ps step limit sets the step count, so nothing idles longer than the arming needs.
RESET_RELEASE = 1.0
START = 5.3


def conversion(context, code, calibration, interval, start=START, ready=False, stop_clock=False, step=0.02):
    """One conversion: output bits while DONE is high, the event times and the launches of each ring.

    With `stop_clock` STOP is the running clock, and the STOP edge `interval` after START must be
    one of its rising edges.
    """
    stop = start + interval
    if stop_clock:
        phase = (stop - CLOCK_PERIOD / 2) % CLOCK_PERIOD
        if min(phase, CLOCK_PERIOD - phase) > 1e-6:
            raise ValueError(f"STOP at {stop} ns is not a rising edge of the STOP clock")
    stimulus = Stimulus(reset_release=RESET_RELEASE, starts=(start,), stops=(stop,), stop_clock=stop_clock)
    half = context.vdd / 2
    # The run pauses when DONE rises and ends just past the sample of the outputs (or when READY
    # is back); the end below only caps a run whose DONE never comes. A DONE before STOP would
    # pause the run early and fail the measure of t_done. Nothing pauses before FIRE, since a
    # resumed run takes its time steps afresh and moves the ring edges by a fraction of a ps.
    pauses = [f"stop when v(done) > {half}"]
    controls = [f"meas tran t_done when v(done)={half} rise=1 td={stop}n",
                "let t_sample = t_done + 1e-9", "let t_end = t_done + 1.2e-9", "delete all",
                "stop when time > $&t_end", "resume", "delete all"]
    names = ["t_done"]
    if ready:
        controls += [f"stop when v(ready) > {half}", "resume", "delete all",
                     f"meas tran t_ready when v(ready)={half} rise=1 td={stop}n"]
        names.append("t_ready")
    for name in OUTPUTS:
        if name in ("DONE", "READY"):
            continue
        controls.append(f"meas tran b_{name.lower()} find v({name.lower()}) at=$&t_sample")
        names.append(f"b_{name.lower()}")

    # keep the ring nodes, to read the coincidence from their edges
    nodes = " ".join(RING_NODES)
    controls += ["set wr_singlescale", "set wr_vecnames",
                 f"wrdata nodes.txt {nodes} v(xdut.fire) v(xdut.launch_s) v(xdut.launch_f)"]

    # end a little after DONE: FIRE latency, the synchroniser and DONE cycles and one spare
    # On the drawn core the FIRE latency alone is about 4 ns at ss_cold, and four cycles of room
    # ended a run 0.2 ns before its sample of the outputs.
    latency = (FIRE_LATENCY + 4) * calibration.fast_period / 7
    end = (stop + catch_up(calibration, interval) + latency + 4 * CLOCK_PERIOD
           + (3 * CLOCK_PERIOD if ready else 0))
    deck = top_deck(context, f"conversion of {interval} ns, code {code}", code, stimulus, end, controls,
                    step=step, pauses=pauses)
    name = f"convert_code{code:02d}_{interval:.4f}ns".replace(".", "p")
    values = run(context, name, deck, names)
    bits = {name: values[f"b_{name.lower()}"] > half for name in OUTPUTS if name not in ("DONE", "READY")}

    def word(prefix, width):
        return sum(1 << bit for bit in range(width) if bits[f"{prefix}{bit}"])

    counts = Counts(slow_rise=word("NS_R", 6), slow_fall=word("NS_F", 6), fast_rise=word("NF_R", 6),
                    fast_fall=word("NF_F", 6), position=word("POS", 3))
    table = read_table(context.folder / name / "nodes.txt")
    launches = {ring: sum(1 for _, level in edges(table["time"], table[f"v(xdut.launch_{ring[0]})"], half)
                          if level == 1) for ring in ("slow", "fast")}
    result = {"counts": counts, "valid": bits["VALID"], "done_ns": values["t_done"] * 1e9 - stop,
              "nodes": table_coincidence(table, half, interval), "launches": launches}
    if ready:
        result["stop_to_ready_ns"] = values["t_ready"] * 1e9 - stop
    return result


def node_coincidence(path, threshold, interval):
    """Coincidence read from the ring-node edges of a run: node and laps at the coincidence.

    The detection rule is applied to the node edges; the coincidence fast edge is the last
    rise of its node at least half a lap before the compare clock, and the laps are the
    node-0 rises up to it (fast) and up to the slow edge it overtook (slow). The launch
    offset t_0 is the fast launch less the slow launch less the interval, each launch
    fitted to the ring's edges before FIRE.
    """
    return table_coincidence(read_table(path), threshold, interval)


def table_coincidence(table, threshold, interval):
    """The coincidence of `node_coincidence` from a table already read."""
    times = table["time"] * 1e9
    slow = [edges(times, table[f"v(xdut.xcore.s{k})"], threshold) for k in range(7)]
    fast = [edges(times, table[f"v(xdut.xcore.f{k})"], threshold) for k in range(7)]
    found = coincidence_edges(slow, fast)
    if found is None:
        return None
    fire = [t for t, level in edges(times, table["v(xdut.fire)"], threshold) if level == 1]

    def rises_until(node_edges, time):
        return sum(1 for t, level in node_edges if level == 1 and t <= time)

    until = fire[0] if fire else found.compare_time
    offset = launch_time(fast, until)[0] - launch_time(slow, until)[0] - interval
    return {"position": found.position, "slow_laps": rises_until(slow[0], found.slow_edge),
            "launch_offset_ps": offset * 1e3, "fast_laps": rises_until(fast[0], found.fast_edge),
            "lead_ps": found.lead * 1e3,
            "fire_latency": (fire[0] - found.fast_edge) / (found.lap / 7) if fire else float("nan")}


@dataclass
class EdgeCoincidence:
    """First coincidence by the detection rule on the ring-node edges, times in ns."""

    position: int
    compare_time: float
    fast_edge: float
    slow_edge: float
    # mean lap of the fast ring, from the rises of the coincidence node
    lap: float

    @property
    def lead(self):
        """Slow edge less fast edge: positive when the fast edge came first."""
        return self.slow_edge - self.fast_edge


def coincidence_edges(slow, fast):
    """Apply the detection rule to the (time, level) edges of the seven nodes of each ring.

    The coincidence fast edge is the last rise of its node at least half a lap before the
    compare clock, and the slow edge is the rise of the same node nearest it. None when
    nothing fires; a WaveformError when the edges are not seven alternating lists in time order.
    """
    for name, ring in (("slow", slow), ("fast", fast)):
        if len(ring) != NODES:
            raise WaveformError(f"{len(ring)} {name} ring nodes, not {NODES}")
        for k, node_edges in enumerate(ring):
            if not all(isinstance(edge, (tuple, list)) and len(edge) == 2 and edge[1] in (0, 1)
                       for edge in node_edges):
                raise WaveformError(f"{name} node {k}: an edge is not a (time, level 0 or 1) pair")
            if any(b[0] < a[0] or b[1] == a[1] for a, b in zip(node_edges, node_edges[1:])):
                raise WaveformError(f"{name} node {k}: edges out of time order or not alternating")
    model = Converter(0.0, 0.0, fire_delay=0.0)
    found = model.detect(slow, fast)
    if found is None:
        return None
    k = found.position
    fast_rises = [t for t, level in fast[k] if level == 1]
    lap = (fast_rises[-1] - fast_rises[0]) / max(len(fast_rises) - 1, 1)
    fast_edge = max(t for t in fast_rises if t <= model.compare_time - lap / 2)
    slow_edge = min((t for t, level in slow[k] if level == 1), key=lambda t: abs(t - fast_edge))
    return EdgeCoincidence(k, model.compare_time, fast_edge, slow_edge, lap)


def conversions(context, code, calibration, intervals, ready=False, parallel=PARALLEL_RUNS, step=0.02,
                stop_edge=None):
    """Several conversions, one ngspice run each, `parallel` at a time.

    With `stop_edge`, STOP is the running clock and each START comes `interval` before its rising
    edge at `stop_edge` ns.
    """
    def one(interval):
        if stop_edge is None:
            return conversion(context, code, calibration, interval, ready=ready, step=step)
        return conversion(context, code, calibration, interval, start=round(stop_edge - interval, 6),
                          ready=ready, stop_clock=True, step=step)

    with ThreadPoolExecutor(max_workers=parallel) as pool:
        futures = [pool.submit(one, interval) for interval in intervals]
        return [future.result() for future in futures]
