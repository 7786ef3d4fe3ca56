"""Ring edge timing with arbiter-state delays"""

from dataclasses import dataclass, field

import numpy as np

NODES = 7
LAP = 2 * NODES
# a rise pairs with the other ring's rise at its node whose slow lead lies in
# [-PAIR_BEFORE * T_S, (1 - PAIR_BEFORE) * T_S)
PAIR_BEFORE = 0.35
# passes of the fixed-point loop between the two rings
PASSES = 4


class TimingError(ValueError):
    pass


@dataclass(frozen=True)
class StageDelays:
    """Rise and fall delay of each of the seven stages of one ring, in ns."""

    rise: tuple
    fall: tuple

    def check(self, name="ring"):
        for edge in ("rise", "fall"):
            values = getattr(self, edge)
            if len(values) != NODES or not all(np.isfinite(v) and v > 0 for v in values):
                raise TimingError(f"{name} {edge} delays must be {NODES} positive numbers, got {values!r}")

    @property
    def period(self):
        return float(sum(self.rise) + sum(self.fall))

    def shifted(self, rise, fall):
        return StageDelays(tuple(a + b for a, b in zip(self.rise, rise)),
                           tuple(a + b for a, b in zip(self.fall, fall)))


@dataclass(frozen=True)
class LeadShift:
    """Extra delay of a ring's edges against the slow lead of their comparison, in ns.

    `rise` and `fall` are sampled at `leads` (ascending) and held at their end values beyond.
    """

    leads: tuple = (0.0,)
    rise: tuple = (0.0,)
    fall: tuple = (0.0,)

    def check(self, name="shift"):
        if not (len(self.leads) == len(self.rise) == len(self.fall) >= 1):
            raise TimingError(f"{name}: leads, rise and fall differ in length")
        if any(b <= a for a, b in zip(self.leads, self.leads[1:])):
            raise TimingError(f"{name}: leads must ascend")
        if not np.all(np.isfinite(np.concatenate([self.leads, self.rise, self.fall]))):
            raise TimingError(f"{name}: a value is not finite")

    def at(self, leads, rising):
        return np.interp(leads, self.leads, self.rise if rising else self.fall)


@dataclass(frozen=True)
class RingModel:
    """One ring: alone delays, the step to the running state of each stage, and its lead shift.

    A stage whose partner node in the other ring has not switched yet runs at its alone delay.
    Once both rings run, its delay is alone + far + shift(lead), where far is the stage's own
    step at leads far from the arbiter's contest window and shift is shared by the stages.
    """

    alone: StageDelays
    far: StageDelays = StageDelays((0.0,) * NODES, (0.0,) * NODES)
    shift: LeadShift = LeadShift()
    # extra delay of each transition of the first lap after the launch, which starts from rest
    first_lap: tuple = (0.0,) * LAP

    def check(self, name):
        self.alone.check(name)
        for edge in ("rise", "fall"):
            if len(getattr(self.far, edge)) != NODES:
                raise TimingError(f"{name}: far step needs {NODES} {edge} values")
        self.shift.check(name)
        if len(self.first_lap) != LAP or not np.all(np.isfinite(self.first_lap)):
            raise TimingError(f"{name}: the first lap needs {LAP} finite values")

    def running_period(self, lead):
        """Lap with every comparison at one lead, in ns."""
        rise = sum(self.alone.rise) + sum(self.far.rise) + NODES * float(self.shift.at(lead, True))
        fall = sum(self.alone.fall) + sum(self.far.fall) + NODES * float(self.shift.at(lead, False))
        return rise + fall


def _delay_table(ring, edge_rising):
    alone = np.array(ring.alone.rise if edge_rising else ring.alone.fall)
    far = np.array(ring.far.rise if edge_rising else ring.far.fall)
    return alone, alone + far


@dataclass
class Timeline:
    """Switching times of one ring: transition m switches node m % 7 to level m % 2."""

    times: np.ndarray

    def node_edges(self, node):
        index = np.arange(node, len(self.times), NODES)
        return [(float(self.times[m]), int(m % 2)) for m in index]

    def rises(self, node):
        first = node if node % 2 else node + NODES
        return self.times[first::LAP]

    def edges(self):
        return [self.node_edges(k) for k in range(NODES)]


@dataclass
class RingPair:
    """The slow and the fast ring launched `interval` apart, each switching in turn.

    `launch_delay` is the time from each ring's enable to its first switching node (node 0
    falling); the fast one carries the launch offset t_0 of the two launch paths.
    """

    slow: RingModel
    fast: RingModel
    slow_launch: float = 0.0
    fast_launch: float = 0.0
    jitter: dict = field(default_factory=dict)

    def __post_init__(self):
        self.slow.check("slow ring")
        self.fast.check("fast ring")

    def run(self, interval, until, rng=None):
        """Timelines of both rings up to `until` ns after START."""
        slow_count = int(until / (self.slow.alone.period / LAP)) + LAP
        fast_count = int(max(until - interval, 0.0) / (self.fast.alone.period / LAP)) + LAP
        slow_noise = self._noise("slow", slow_count, rng) + _start(self.slow, slow_count)
        fast_noise = self._noise("fast", fast_count, rng) + _start(self.fast, fast_count)
        slow_start = self.slow_launch
        fast_start = interval + self.fast_launch
        period = self.slow.alone.period

        # alone first, then settle the two rings on each other's leads
        slow = _times(slow_start, _alone_delays(self.slow, slow_count) + slow_noise)
        fast = _times(fast_start, _alone_delays(self.fast, fast_count, far=True) + fast_noise)
        for _ in range(PASSES):
            slow = _times(slow_start, _running_delays(self.slow, slow, fast, period, slow=True) + slow_noise)
            fast = _times(fast_start, _running_delays(self.fast, fast, slow, period, slow=False) + fast_noise)
        return Timeline(slow), Timeline(fast)

    def _noise(self, ring, count, rng):
        sigma_rise = self.jitter.get(f"{ring}_rise", 0.0)
        sigma_fall = self.jitter.get(f"{ring}_fall", 0.0)
        if rng is None or (sigma_rise == 0.0 and sigma_fall == 0.0):
            return np.zeros(count)
        sigma = np.where(np.arange(count) % 2 == 1, sigma_rise, sigma_fall)
        return rng.normal(0.0, 1.0, count) * sigma


def _start(ring, count):
    extra = np.zeros(count)
    extra[:LAP] = ring.first_lap[:count]
    return extra


def _times(start, delays):
    # transition 0 is the launch itself, node 0 falling
    return start + np.concatenate([[0.0], np.cumsum(delays[1:])])


def _alone_delays(ring, count, far=False):
    index = np.arange(count)
    nodes = index % NODES
    rising = index % 2 == 1
    alone_rise, far_rise = _delay_table(ring, True)
    alone_fall, far_fall = _delay_table(ring, False)
    rise = far_rise if far else alone_rise
    fall = far_fall if far else alone_fall
    return np.where(rising, rise[nodes], fall[nodes])


def _leads(own, other, period, slow):
    """Slow lead of the comparison that governs each transition of `own`, NaN where none."""
    return _pairs(own, other, period, slow)[0]


def _pairs(own, other, period, slow):
    """Slow lead of the comparison that governs each transition of `own`, and the index in
    `other` of the partner rise; NaN and -1 where there is none.

    A rise (odd transition) takes the lead of its own comparison, a fall that of the rise seven
    transitions before it at the same node. A comparison exists once the partner node of the
    other ring has risen.
    """
    leads = np.full(len(own), np.nan)
    partner_index = np.full(len(own), -1)
    rises = np.arange(1, len(own), 2)
    partners = np.arange(1, len(other), 2)
    if len(rises) == 0 or len(partners) == 0:
        return leads, partner_index

    # one sorted key of node and time, so that every node is searched at once
    span = 10.0 * (max(own[-1], other[-1]) - min(own[0], other[0]) + period) + 1.0
    order = np.argsort(partners % NODES * span + other[partners], kind="stable")
    partner_nodes = (partners % NODES)[order]
    partner_times = other[partners][order]
    keys = partner_nodes * span + partner_times
    nodes = rises % NODES
    times = own[rises]
    if slow:
        # fast rise in [t - before, t + period - before)
        position = np.searchsorted(keys, nodes * span + times - PAIR_BEFORE * period, side="left")
        chosen = np.minimum(position, len(keys) - 1)
        lead = partner_times[chosen] - times
        valid = (position < len(keys)) & (partner_nodes[chosen] == nodes) & (lead < (1 - PAIR_BEFORE) * period)
    else:
        # last slow rise at or before t + before
        position = np.searchsorted(keys, nodes * span + times + PAIR_BEFORE * period, side="right") - 1
        chosen = np.maximum(position, 0)
        lead = times - partner_times[chosen]
        # past the end of the slow timeline the partner may not have been reached yet
        valid = (position >= 0) & (partner_nodes[chosen] == nodes) & (times + PAIR_BEFORE * period <= other[-1])
    leads[rises] = np.where(valid, lead, np.nan)
    partner_index[rises] = np.where(valid, partners[order][chosen], -1)
    falls = np.arange(NODES + 1, len(own), 2)
    leads[falls] = leads[falls - NODES]
    partner_index[falls] = partner_index[falls - NODES]
    return leads, partner_index


def _running_delays(ring, own, other, period, slow):
    count = len(own)
    index = np.arange(count)
    nodes = index % NODES
    rising = index % 2 == 1
    leads = _leads(own, other, period, slow)
    alone_rise, far_rise = _delay_table(ring, True)
    alone_fall, far_fall = _delay_table(ring, False)
    known = np.isfinite(leads)
    safe = np.where(known, leads, 0.0)
    running = np.where(rising, far_rise[nodes] + ring.shift.at(safe, True),
                       far_fall[nodes] + ring.shift.at(safe, False))
    alone = np.where(rising, alone_rise[nodes], alone_fall[nodes])
    return np.where(known, running, alone)
