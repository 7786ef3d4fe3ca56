"""Block runs of the extracted core for the error model"""

from dataclasses import dataclass

import numpy as np

from sawvern.spice import Session, run
from sawvern.waveforms import WaveformError, edges, read_table

from .calibration import TARGET_LSB
from .timing import LAP, NODES, LeadShift, StageDelays, _leads, _pairs

CODES = 32
# codes at which the slow ring is timed alone in every sample; at the middle one the fast ring
# follows at a far lead for its period, and the sweep adds the code it runs at
PROBES = (4, 14, 24)
# slow lead at which the fast ring's period is timed in the ring run, in ns
FAR_LEAD = 0.75
# the largest step that keeps the ring periods within 0.05 ps of a 10 ps step
STEP = "20p"
ENABLE_AT = 0.2
EDGE = 0.1
SOURCE_OHMS = 50
INPUTS = ("start", "stop", "free")
RING_NODES = [f"xcore.{ring}{k}" for ring in "sf" for k in range(NODES)]
FAST_TAPS = [f"tf{k}" for k in range(NODES)]
# slow leads of the sweep after the fast ring's first lap, in ns: it aims at the first and runs
# below the second, so that it covers FAR_LEADS and the contest window with room for mismatch
SWEEP_FROM = 1.0
SWEEP_TO = -0.30
# an LSB alone over this share of the target is off the trim range, and the sweep plans on the target
OFF_RANGE = 1.2
# slow leads at which the arbiter's contest is long over, in ns
FAR_LEADS = (0.45, 0.90)
SHIFT_BIN = 0.02
# a lap and START to the slow ring's first edge through the qualifier's delay line, at the slow corners
LAP_GUESS = 2.0
LAUNCH_GUESS = 1.2


class BlockError(ValueError):
    pass


class ShortSweep(BlockError):
    """A lead sweep that stopped before SWEEP_TO."""

    def __init__(self, reached, start):
        super().__init__(f"the sweep reached slow leads of {reached:.3f} to {start:.3f} ns only")
        self.reached = reached
        self.start = start


def code_bits(code):
    if not 0 <= code < CODES:
        raise BlockError(f"TRIM code {code} is outside 0 to {CODES - 1}")
    return [(code >> bit) & 1 for bit in range(5)]


def core_netlist(context, title):
    """Trim DAC, core and qualifier, with the next stages of every core output and launch net.

    Everything after the core carries no mismatch that the core's draw depends on, so every
    run of one sample, and the DAC's own deck, see the same devices.
    """
    vdd = context.vdd
    lines = [f"* {title}", ".option klu"] + context.includes() + [f"vsupply vdd 0 {vdd}"]

    # trim code and qualifier inputs through 50 ohm
    for bit in range(5):
        lines += [f"vtrim{bit} trim{bit}_source 0 dc 0", f"rtrim{bit} trim{bit}_source trim{bit} {SOURCE_OHMS}"]
    lines.append("xdac trim0 trim1 trim2 trim3 trim4 vbn vdd 0 trim_dac")
    for name in INPUTS:
        lines += [f"v{name} {name}_source 0 pulse(0 {vdd} 1 {EDGE}n {EDGE}n 1 2)",
                  f"r{name} {name}_source {name} {SOURCE_OHMS}"]
    lines.append(f"varm arm_source 0 dc {vdd}")
    lines.append(f"rarm arm_source arm {SOURCE_OHMS}")
    taps = " ".join([f"ts{k}" for k in range(NODES)] + FAST_TAPS + [f"ff{k}" for k in range(NODES)])
    lines.append(f"xcore launch_s launch_f vbn cs0 cf0 {taps} vdd 0 core")
    # the qualifier after the core, so that its devices do not move the core's mismatch draw
    lines.append("xqualifier start stop arm free launch_s launch_f vdd 0 qualifier")

    # next stages: the control's launch flops, the detect's and lap counters' input cells
    for ring in "sf":
        lines.append(f"xload_launch_{ring} launch_{ring} vdd 0 0 0 vdd vdd caught_{ring} sky130_fd_sc_hd__dfrtp_1")
    for k in range(NODES):
        lines += [f"xload_tf{k} tf{k} 0 0 vdd vdd load_tf{k} sky130_fd_sc_hd__clkbuf_1",
                  f"xload_ts{k} ts{k} 0 0 0 vdd vdd load_ts{k} sky130_fd_sc_hd__or2_1",
                  f"xload_ff{k} ff{k} 0 0 0 vdd vdd load_ff{k} sky130_fd_sc_hd__or2_1"]
    for tap in ("cs0", "cf0"):
        lines += [f"xload_{tap}_inverter {tap} 0 0 vdd vdd {tap}_n sky130_fd_sc_hd__inv_1",
                  f"xload_{tap}_latch vdd {tap} 0 0 vdd vdd {tap}_open sky130_fd_sc_hd__dlxtn_1",
                  f"xload_{tap}_gate {tap} {tap}_open 0 0 vdd vdd {tap}_clock sky130_fd_sc_hd__and2_1"]
    lines += [".end", ""]
    return "\n".join(lines)


def dac_deck(context):
    """The trim DAC alone, its output at every code, with the same mismatch draw as the core runs."""
    vdd = context.vdd
    lines = ["* trim DAC levels", ".option klu"] + context.includes() + [f"vsupply vdd 0 {vdd}"]
    for bit in range(5):
        lines += [f"vtrim{bit} trim{bit}_source 0 dc 0", f"rtrim{bit} trim{bit}_source trim{bit} {SOURCE_OHMS}"]
    lines.append("xdac trim0 trim1 trim2 trim3 trim4 vbn vdd 0 trim_dac")
    lines += [".control", "set num_threads=1"]
    for code in range(CODES):
        lines += [f"alter vtrim{bit} = {level * vdd}" for bit, level in enumerate(code_bits(code))]
        lines += ["op", f"let vbn_{code:02d} = v(vbn)", f"print vbn_{code:02d}"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def dac_levels(context):
    names = [f"vbn_{code:02d}" for code in range(CODES)]
    values = run(context, "dac", dac_deck(context), names)
    levels = {code: values[name] for code, name in enumerate(names)}
    if any(levels[code + 1] >= levels[code] for code in range(CODES - 1)):
        raise BlockError(f"VBN does not fall with the code: {levels}")
    return levels


def ring_transitions(node_edges):
    """Switching times of a launched ring, from the (time, level) edges of its seven nodes.

    Transition m switches node m % 7 to level m % 2, starting with node 0 falling.
    """
    if len(node_edges) != NODES:
        raise WaveformError(f"{len(node_edges)} ring nodes, not {NODES}")
    events = sorted((t, node, level) for node, found in enumerate(node_edges) for t, level in found)
    for m, (t, node, level) in enumerate(events):
        if node != m % NODES or level != m % 2:
            raise WaveformError(f"edge {m} at {t:.4f} ns switches node {node} to {level}, "
                                f"not node {m % NODES} to {m % 2}")
    return np.array([t for t, _, _ in events])


def stage_delays(times, first=NODES, laps=1):
    """Rise and fall delays of each stage over whole laps from transition `first`."""
    last = first + laps * LAP
    if len(times) <= last:
        raise WaveformError(f"{len(times)} transitions, {last + 1} needed for {laps} lap(s) from {first}")
    rise, fall = np.zeros(NODES), np.zeros(NODES)
    for m in range(first, last):
        delay = times[m] - times[m - 1]
        if m % 2:
            rise[m % NODES] += delay / laps
        else:
            fall[m % NODES] += delay / laps
    return StageDelays(tuple(rise), tuple(fall))


def table_transitions(path, prefix, threshold):
    table = read_table(path)
    missing = [f"v({prefix}{k})" for k in range(NODES) if f"v({prefix}{k})" not in table]
    if missing:
        raise WaveformError(f"{path}: no column {', '.join(missing)}")
    times = table["time"] * 1e9
    return ring_transitions([edges(times, table[f"v({prefix}{k})"], threshold) for k in range(NODES)])


def pchip(x, y, at):
    """Monotone cubic interpolation (Fritsch and Carlson) of y(x) at `at`, x ascending, and straight
    extrapolation along the end slopes."""
    x, y = np.asarray(x, float), np.asarray(y, float)
    if len(x) < 2 or np.any(np.diff(x) <= 0):
        raise BlockError("interpolation needs two or more ascending abscissae")
    h = np.diff(x)
    slope = np.diff(y) / h
    d = np.zeros_like(y)
    if len(x) == 2:
        d[:] = slope[0]
    else:
        for i in range(1, len(x) - 1):
            if slope[i - 1] * slope[i] > 0:
                w1, w2 = 2 * h[i] + h[i - 1], h[i] + 2 * h[i - 1]
                d[i] = (w1 + w2) / (w1 / slope[i - 1] + w2 / slope[i])
        d[0] = _end_slope(h[0], h[1], slope[0], slope[1])
        d[-1] = _end_slope(h[-1], h[-2], slope[-1], slope[-2])
    at = np.asarray(at, float)
    inside = np.clip(at, x[0], x[-1])
    i = np.clip(np.searchsorted(x, inside, side="right") - 1, 0, len(x) - 2)
    t = (inside - x[i]) / h[i]
    h00, h10 = 2 * t**3 - 3 * t**2 + 1, t**3 - 2 * t**2 + t
    h01, h11 = -2 * t**3 + 3 * t**2, t**3 - t**2
    value = h00 * y[i] + h10 * h[i] * d[i] + h01 * y[i + 1] + h11 * h[i] * d[i + 1]
    # straight on beyond the ends, along the end slopes
    return value + np.where(at < x[0], (at - x[0]) * d[0], 0.0) + np.where(at > x[-1], (at - x[-1]) * d[-1], 0.0)


def _end_slope(h0, h1, s0, s1):
    d = ((2 * h0 + h1) * s0 - h0 * s1) / (h0 + h1)
    if np.sign(d) != np.sign(s0):
        return 0.0
    if np.sign(s0) != np.sign(s1) and abs(d) > abs(3 * s0):
        return 3 * s0
    return d


@dataclass
class RingRun:
    """The rings of one sample: VBN at every code, the slow ring alone at some codes, and the
    fast ring's period at far slow leads."""

    vbn: dict
    slow: dict
    launch: dict
    together: dict

    def at(self, code, values):
        if code in values:
            return values[code]
        codes = sorted(values, key=lambda c: self.vbn[c])
        if len(codes) < 2:
            raise BlockError("the slow ring was timed at fewer than two codes")
        levels = [self.vbn[c] for c in codes]
        return float(pchip(levels, [values[c] for c in codes], self.vbn[code]))

    def slow_at(self, code):
        """Alone delays of the slow ring at any code, interpolated against VBN."""
        if code in self.slow:
            return self.slow[code]
        rise = tuple(self.at(code, {c: d.rise[k] for c, d in self.slow.items()}) for k in range(NODES))
        fall = tuple(self.at(code, {c: d.fall[k] for c, d in self.slow.items()}) for k in range(NODES))
        return StageDelays(rise, fall)

    def launch_at(self, code):
        return self.at(code, self.launch)

    def provisional_lsb(self, code):
        """LSB of the slow ring alone against the fast ring at far leads."""
        return (self.slow_at(code).period - self.together["fast"]) / NODES


@dataclass
class Sweep:
    """The slow lead swept through the arbiters' contest window at one code.

    Delays are in ns. The slow ring's steps and shifts are against its delays alone, the fast
    ring's against its delays at far leads.
    """

    code: int
    slow_alone: StageDelays
    slow_far: StageDelays
    fast_far: StageDelays
    slow_shift: LeadShift
    fast_shift: LeadShift
    slow_first_lap: tuple
    fast_first_lap: tuple
    tap_delay: float
    launch: dict
    span: tuple
    points: list


class CoreRuns:
    """One ngspice session on the extracted core for one corner and sample."""

    def __init__(self, context, name="core"):
        self.context = context
        self.half = context.vdd / 2
        self.session = Session(context, name, core_netlist(context, "core runs for the model"))
        self.session.command("set wr_singlescale")
        self.session.command("set wr_vecnames")

    def close(self):
        self.session.close()

    def set_code(self, code):
        for bit, level in enumerate(code_bits(code)):
            self.session.command(f"alter vtrim{bit} = {level * self.context.vdd}")

    def set_inputs(self, **rises):
        """Rising edge of each qualifier input at the given time in ns; the others stay low."""
        vdd = self.context.vdd
        for name in INPUTS:
            at = rises.get(name)
            delay = f"{at:.4f}n" if at is not None else "1"
            self.session.command(f"alter @v{name}[pulse] = [ 0 {vdd} {delay} {EDGE}n {EDGE}n 1 2 ]")

    def transient(self, stop, nodes, name):
        vectors = " ".join(f"v({node})" for node in nodes)
        self.session.command("destroy all")
        self.session.command(f"save {vectors}")
        self.session.command(f"tran {STEP} {stop:.4f}n")
        path = self.session.folder / f"{name}.txt"
        self.session.command(f"wrdata {path.name} {vectors}")
        return path

    def slow_alone(self, code, lap, launch=LAUNCH_GUESS):
        """Stage delays of the slow ring launched by START alone, and START to its first edge.

        A run that ends before its lap is timed is made once more, half as long again.
        """
        self.set_code(code)
        self.set_inputs(start=ENABLE_AT)
        nodes = [f"xcore.s{k}" for k in range(NODES)]
        stop = ENABLE_AT + launch + 0.2 + 1.5 * lap
        for attempt in range(2):
            path = self.transient(stop, nodes, f"slow_alone_code{code:02d}")
            times = table_transitions(path, "xcore.s", self.half)
            if len(times) > LAP + NODES or attempt:
                break
            stop *= 1.5
        return stage_delays(times), float(times[0] - ENABLE_AT - EDGE / 2)

    def fast_far(self, code, slow, launch):
        """Slow ring alone as in `slow_alone`, then the fast ring launched so that its second
        lap runs at a far slow lead if the planning delays `slow` hold; the fast ring's period."""
        lap = slow.period
        start_at = ENABLE_AT + EDGE / 2
        slow_rise = start_at + launch + slow.fall[0] + slow.rise[1]
        fast_rise = launch + slow.period / LAP * 2
        # the lead falls by about seven LSB over the fast ring's first lap
        lead = FAR_LEAD + 0.15
        laps = np.ceil((start_at + launch + 1.45 * lap + fast_rise - slow_rise - lead) / lap)
        stop_at = slow_rise + laps * lap + lead - fast_rise
        self.set_code(code)
        self.set_inputs(start=ENABLE_AT, stop=stop_at - EDGE / 2)
        path = self.transient(stop_at + launch + 1.5 * lap + 0.3, RING_NODES, f"fast_far_code{code:02d}")
        slow_times = table_transitions(path, "xcore.s", self.half)
        fast_times = table_transitions(path, "xcore.f", self.half)
        if slow_times[LAP + NODES] >= fast_times[0]:
            raise BlockError("the fast ring started before the slow ring had run a lap and a half alone")
        # the fast period only places the sweep, so a lap that missed the far leads still serves
        leads = _leads(fast_times, slow_times, lap, False)[NODES:LAP + NODES]
        print(f"fast lap timed at slow leads of {np.nanmin(leads):.3f} to {np.nanmax(leads):.3f} ns", flush=True)
        return stage_delays(slow_times), float(slow_times[0] - start_at), stage_delays(fast_times).period

    def ring_run(self, levels, probes=PROBES):
        probes = sorted(probes)
        middle = probes[len(probes) // 2]
        slow, launch = {}, {}
        lap = LAP_GUESS * (1.0 if self.context.vdd > 1.75 else 1.3)
        start = LAUNCH_GUESS
        for code in probes:
            if code != middle:
                # each probe is slower than the last, by up to a fifth at the highest codes
                slow[code], launch[code] = self.slow_alone(code, 1.2 * lap, start)
                lap, start = slow[code].period, launch[code]
        # plan the middle run on the others, read against VBN
        plan = RingRun(levels, slow, launch, {})
        slow[middle], launch[middle], fast = self.fast_far(middle, plan.slow_at(middle), plan.launch_at(middle))
        return RingRun(levels, slow, launch, {"code": middle, "fast": fast})

    def sweep(self, code, run):
        """Slow ring alone for a lap and a half, then the fast ring launched so that its leads after
        its first lap run from above SWEEP_FROM to below SWEEP_TO.

        A sweep that stops short of SWEEP_TO is made once more, as much longer as its leads fell
        short, and fails if it is short again.
        """
        slow_guess = run.slow_at(code)
        fast_period = run.together["fast"]
        lsb = (slow_guess.period - fast_period) / NODES
        if lsb <= 0:
            raise BlockError(f"code {code}: the slow ring is not slower than the fast ring")
        # Beside the fast ring the lead falls by less than the LSB alone, because the slow ring runs
        # faster there and the fast ring slows while it loses; the 1.35 margin also carries the sweep
        # well below SWEEP_TO, which the free-running average of the calibration reads
        # (doc/failures/model-sweep-length.md). A code whose LSB alone lies over a fifth above the
        # target is off the trim range, where the lead fell by only about half of it, so the plan
        # takes the target there.
        plan = lsb if lsb <= OFF_RANGE * TARGET_LSB else TARGET_LSB
        scale = 1.35
        for attempt in range(2):
            try:
                return self._sweep(code, run, slow_guess, fast_period, plan, scale)
            except ShortSweep as short:
                if attempt:
                    raise
                scale *= 1.1 * (short.start - SWEEP_TO) / (short.start - short.reached)
                print(f"{short}; the sweep is made again with {scale:.2f} times the comparisons", flush=True)

    def _sweep(self, code, run, slow_guess, fast_period, lsb, scale):
        # node 1 rises two stages after each launch
        start_at = ENABLE_AT + EDGE / 2
        slow_rise = start_at + run.launch_at(code) + slow_guess.fall[0] + slow_guess.rise[1]
        fast_rise = run.launch_at(code) + 2 * fast_period / LAP
        # the fast ring's first lap carries its launch and is left out of the shifts
        start_lead = SWEEP_FROM + NODES * lsb
        laps = np.ceil((start_at + 1.55 * slow_guess.period + fast_rise - slow_rise - start_lead)
                       / slow_guess.period)
        stop_at = slow_rise + laps * slow_guess.period + start_lead - fast_rise
        comparisons = scale * (start_lead - SWEEP_TO) / lsb + 3
        end = stop_at + run.launch_at(code) + comparisons * fast_period / NODES

        self.set_code(code)
        self.set_inputs(start=ENABLE_AT, stop=stop_at - EDGE / 2)
        path = self.transient(end, RING_NODES + FAST_TAPS, f"sweep_code{code:02d}")
        return analyse_sweep(path, code, self.half, start_at, stop_at)


def _first_lap(times, steady):
    """Delay of each transition of the first lap less its steady delay, launch itself 0."""
    deviation = [0.0]
    for m in range(1, LAP):
        delay = times[m] - times[m - 1]
        deviation.append(float(delay - (steady.rise if m % 2 else steady.fall)[m % NODES]))
    return tuple(deviation)


def analyse_sweep(path, code, threshold, start_at, stop_at):
    """Steps, lead shifts, first laps and launches of both rings from one sweep waveform."""
    table = read_table(path)
    times = table["time"] * 1e9
    for name in [f"v({node})" for node in RING_NODES + FAST_TAPS]:
        if name not in table:
            raise WaveformError(f"{path}: no column {name}")
    slow = ring_transitions([edges(times, table[f"v(xcore.s{k})"], threshold) for k in range(NODES)])
    fast = ring_transitions([edges(times, table[f"v(xcore.f{k})"], threshold) for k in range(NODES)])
    if len(slow) <= LAP + NODES or slow[LAP + NODES] >= fast[0]:
        raise BlockError("the fast ring started before the slow ring had run a lap and a half alone")
    slow_alone = stage_delays(slow)
    period = slow_alone.period

    # excess delay of every transition once both rings run, against the lead of its comparison
    # the fast ring's first lap carries its launch, so comparisons with its first-lap rises are left out
    raw = []
    for ring, own, other, is_slow in (("slow", slow, fast, True), ("fast", fast, slow, False)):
        leads, partners = _pairs(own, other, period, is_slow)
        for m in range(1, len(own)):
            fast_rise = partners[m] if is_slow else (m if m % 2 else m - NODES)
            if np.isfinite(leads[m]) and fast_rise >= LAP and own[m] <= fast[-1]:
                raw.append((ring, m % NODES, m % 2 == 1, float(leads[m]), float(own[m] - own[m - 1])))
    span = (min(p[3] for p in raw), max(p[3] for p in raw))
    if span[0] > SWEEP_TO + 0.01:
        raise ShortSweep(span[0], span[1])
    if span[1] < FAR_LEADS[1]:
        raise BlockError(f"the sweep reached slow leads of {span[0]:.3f} to {span[1]:.3f} ns only")

    def far_mean(ring, node, rising, values):
        found = [value for r, k, rise, lead, value in values if r == ring and k == node and rise == rising
                 and FAR_LEADS[0] <= lead <= FAR_LEADS[1]]
        if not found:
            raise BlockError(f"{ring} stage {node}: no edge at far leads")
        return float(np.mean(found))

    # the fast ring is taken against its far delays, the slow ring against its delays alone
    fast_base = StageDelays(tuple(far_mean("fast", k, True, raw) for k in range(NODES)),
                            tuple(far_mean("fast", k, False, raw) for k in range(NODES)))
    bases = {"slow": slow_alone, "fast": fast_base}
    points = [(r, k, rise, lead, value - (bases[r].rise if rise else bases[r].fall)[k])
              for r, k, rise, lead, value in raw]
    slow_far = StageDelays(tuple(far_mean("slow", k, True, points) for k in range(NODES)),
                           tuple(far_mean("slow", k, False, points) for k in range(NODES)))
    steps = {"slow": slow_far, "fast": StageDelays((0.0,) * NODES, (0.0,) * NODES)}
    shifts = {ring: pooled_shift([(lead, rise, value - (steps[r].rise if rise else steps[r].fall)[k])
                                  for r, k, rise, lead, value in points if r == ring], span)
              for ring in ("slow", "fast")}

    # ring node to buffered fast tap, rising
    taps = []
    for k in range(NODES):
        node = [t for t, level in edges(times, table[f"v(xcore.f{k})"], threshold) if level == 1]
        tap = [t for t, level in edges(times, table[f"v(tf{k})"], threshold) if level == 1]
        taps += [b - a for a, b in zip(node, tap) if 0 < b - a < 0.5 * period]
    if not taps:
        raise BlockError("no fast tap edge follows its ring node")
    launch = {"slow": float(slow[0] - start_at), "fast": float(fast[0] - stop_at)}
    return Sweep(code, slow_alone, slow_far, fast_base, shifts["slow"], shifts["fast"],
                 _first_lap(slow, slow_alone), _first_lap(fast, fast_base),
                 float(np.mean(taps)), launch, span, points)


def pooled_shift(samples, span, width=SHIFT_BIN):
    """Mean excess delay in lead bins, for rising and falling edges, as a LeadShift."""
    edges_at = np.arange(span[0], span[1] + width, width)
    centres, rises, falls = [], [], []
    for low in edges_at[:-1]:
        inside = [(rising, value) for lead, rising, value in samples if low <= lead < low + width]
        rise = [value for rising, value in inside if rising]
        fall = [value for rising, value in inside if not rising]
        if rise and fall:
            centres.append(low + width / 2)
            rises.append(float(np.mean(rise)))
            falls.append(float(np.mean(fall)))
    if len(centres) < 10:
        raise BlockError(f"only {len(centres)} lead bins hold both edges")
    return LeadShift(tuple(centres), tuple(rises), tuple(falls))
