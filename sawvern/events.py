"""Event-level converter model"""

import bisect
from dataclasses import dataclass, field

from .decoder import COMPARISONS_PER_LAP, Counts

NODES = 7


@dataclass
class Ring:
    """A launched ring with fixed stage delays, edge times in ns."""

    launch: float
    stage_delays: tuple

    def node_edges(self, node, until):
        """Transition times of one node, with the level reached after each."""
        # one edge runs round the ring, switching node m mod 7 at its m-th stage
        edges = []
        time = self.launch
        level = 0 if node % 2 == 0 else 1
        for stage in range(NODES * 400):
            time += self.stage_delays[stage % NODES]
            if time >= until:
                break
            if stage % NODES == node:
                edges.append((time, level))
                level ^= 1
        return edges


def grant_timeline(slow_edges, fast_edges, rest, handover=0.0, rest_grant="slow"):
    """Mutex grant changes of one arbiter: (time, 'slow' | 'fast' | None).

    A holder that falls while the other input is high passes the grant to it `handover` later.
    """
    events = sorted([(t, "slow", v) for t, v in slow_edges] + [(t, "fast", v) for t, v in fast_edges])
    levels = {"slow": rest, "fast": rest}
    # both inputs high at rest: the arbiter keeps an old grant until one falls
    grant = rest_grant if rest else None
    timeline = [(float("-inf"), grant)]
    passing = None
    for event_time, side, value in events:
        if passing is not None and passing[0] <= event_time:
            grant = passing[1]
            timeline.append((passing[0], grant))
            passing = None
        levels[side] = value
        other = "fast" if side == "slow" else "slow"
        if value == 1 and grant is None and passing is None:
            grant = side
        elif value == 0 and grant == side:
            grant = None
            if levels[other]:
                passing = (event_time + handover, other)
        elif value == 0 and passing is not None and passing[1] == side:
            passing = None
        timeline.append((event_time, grant))
    return timeline


def value_at(changes, times, time, initial):
    """Value of a step signal at a time, from its (time, value) changes and their times."""
    index = bisect.bisect_right(times, time) - 1
    return changes[index][1] if index >= 0 else initial


@dataclass
class Converter:
    """Ideal rings, arbiters and detection logic, as built in transistors."""

    slow_stage: float
    fast_stage: float
    tap_delay: float = 0.0
    fire_delay: float = 0.3
    launch_delay: float = 0.0
    slow_mismatch: tuple = field(default_factory=lambda: (0.0,) * NODES)
    fast_mismatch: tuple = field(default_factory=lambda: (0.0,) * NODES)
    arbiter_offset: tuple = field(default_factory=lambda: (0.0,) * NODES)
    # falling slow edges as each arbiter sees them, against the rising ones
    slow_fall_skew: tuple = field(default_factory=lambda: (0.0,) * NODES)
    # grant hand-over delay of each arbiter
    handover: tuple = field(default_factory=lambda: (0.0,) * NODES)
    # store clock and slow tap of each position, against the common tap delay
    store_skew: tuple = field(default_factory=lambda: (0.0,) * NODES)
    slow_tap_skew: tuple = field(default_factory=lambda: (0.0,) * NODES)
    # detection rule: "grant" fires on B_k and not B_k-2; "gated" on G_k and not G_k-2;
    # "paired" on G_k and not B_k-2, as the detect block does (G_k = B_k while slow tap k is high)
    rule: str = "paired"
    # grant left in the even arbiters, whose inputs both rest high
    rest_grant: str = "slow"
    horizon: float = 40.0
    unresolved: float = 0.0

    def rings(self, interval):
        slow = Ring(self.launch_delay, tuple(self.slow_stage + m for m in self.slow_mismatch))
        fast = Ring(interval + self.launch_delay, tuple(self.fast_stage + m for m in self.fast_mismatch))
        return slow, fast

    def convert(self, interval):
        """Counts and position read after FIRE, or None when nothing fires."""
        slow, fast = self.rings(interval)
        until = self.horizon
        slow_edges = [slow.node_edges(k, until) for k in range(NODES)]
        fast_edges = [fast.node_edges(k, until) for k in range(NODES)]
        return self.detect(slow_edges, fast_edges)

    def detect(self, slow_edges, fast_edges):
        """Apply the detection rule to the edges of both rings' nodes (time, level)."""
        rest = [1 if k % 2 == 0 else 0 for k in range(NODES)]

        # store decision k on the rising fast tap k+4, set to 1 while cleared
        def rises(edges):
            return [t for t, v in edges if v == 1]

        stores = []
        for k in range(NODES):
            clock_node = (k + 4) % NODES
            shifted = [(e + self.arbiter_offset[k] + (0.0 if v else self.slow_fall_skew[k]), v)
                       for e, v in slow_edges[k]]
            timeline = grant_timeline(shifted, fast_edges[k], rest[k], self.handover[k], self.rest_grant)
            grant_times = [t for t, _ in timeline]
            slow_times = [t for t, _ in slow_edges[k]]
            for count, t in enumerate(rises(fast_edges[clock_node])):
                sample = t + self.tap_delay + self.store_skew[k]
                grant = 1 if value_at(timeline, grant_times, sample, None) == "fast" else 0
                # a near tie is still unresolved at the store and reads as not fast-first
                if self.unresolved > 0 and self._tie(shifted, fast_edges[k], sample):
                    grant = 0
                slow_high = value_at(slow_edges[k], slow_times, sample - self.tap_delay - self.slow_tap_skew[k],
                                     rest[k])
                gated = grant & slow_high
                # the first store of decisions 4 and 6 precedes their own fast edge
                if count == 0 and k in (4, 6):
                    grant = gated = 1
                stores.append((sample, k, grant, gated))

        # compare on the falling fast tap k+1, fifteen fast stages after the edge judged
        compares = []
        for k in range(NODES):
            clock_node = (k + 1) % NODES
            for t, v in fast_edges[clock_node]:
                if v == 0:
                    compares.append((t + self.tap_delay, k))

        grants = [1] * NODES
        gates = [1] * NODES
        fired_on = gates if self.rule in ("gated", "paired") else grants
        blocked_by = grants if self.rule in ("grant", "paired") else gates
        events = sorted([(t, 0, k, b, g) for t, k, b, g in stores] + [(t, 1, k, 0, 0) for t, k in compares])
        fire_time = None
        position = None
        for t, kind, k, grant, gated in events:
            if kind == 0:
                grants[k], gates[k] = grant, gated
            elif fired_on[k] == 1 and blocked_by[(k - 2) % NODES] == 0:
                fire_time = t + self.fire_delay
                position = k
                self.compare_time = t
                break
        if fire_time is None:
            return None

        def count(edges, level):
            return sum(1 for t, v in edges if v == level and t + self.tap_delay < fire_time)

        return Counts(
            slow_rise=count(slow_edges[0], 1),
            slow_fall=count(slow_edges[0], 0),
            fast_rise=count(fast_edges[0], 1),
            fast_fall=count(fast_edges[0], 0),
            position=position,
        )

    def _tie(self, slow_edges, fast_edges, sample):
        slow = [t for t, v in slow_edges if v == 1 and t <= sample]
        fast = [t for t, v in fast_edges if v == 1 and t <= sample]
        return bool(slow and fast) and abs(slow[-1] - fast[-1]) < self.unresolved

    def fire_latency(self):
        """Counter gate after the coincidence edge, in fast comparisons."""
        return (15 * self.fast_stage + self.fire_delay) / (2 * self.fast_stage)

    @property
    def lsb(self):
        return 2 * (self.slow_stage - self.fast_stage)

    @property
    def periods(self):
        return 2 * NODES * self.slow_stage, 2 * NODES * self.fast_stage


assert COMPARISONS_PER_LAP == NODES
