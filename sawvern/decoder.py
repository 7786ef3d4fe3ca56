"""Interval decoder"""

import math
from dataclasses import dataclass

COMPARISONS_PER_LAP = 7
# Coincidence fast edge to the counter gate, in fast comparisons, as the counters see the ring
# nodes through their tap drivers. On the extracted core, FIRE came 10.5 to 12.5 comparisons after
# the coincidence ring-node edge in the convert runs at tt, ss_cold and ss_hot, and every one of those
# nine conversions decoded its laps for assumed values from 7.8 to 11.75 (doc/detection.md).
FIRE_LATENCY = 9.8
# rising-edge order of the ring nodes after launch
NODE_ORDER = (1, 3, 5, 0, 2, 4, 6)


class DecodeError(ValueError):
    pass


@dataclass(frozen=True)
class Counts:
    """Raw converter outputs, as read while DONE is high."""

    slow_rise: int
    slow_fall: int
    fast_rise: int
    fast_fall: int
    position: int

    def check(self):
        for name in ("slow_rise", "slow_fall", "fast_rise", "fast_fall", "position"):
            value = getattr(self, name)
            if not isinstance(value, int) or isinstance(value, bool):
                raise DecodeError(f"{name} is not an integer: {value!r}")
            if value < 0:
                raise DecodeError(f"{name} is negative: {value}")
        for name in ("slow_rise", "slow_fall", "fast_rise", "fast_fall"):
            if getattr(self, name) > 63:
                raise DecodeError(f"{name} does not fit a 6-bit counter: {getattr(self, name)}")
        if self.position > 6:
            raise DecodeError(f"position {self.position} is not a ring node (0 to 6)")


def tap_index(position):
    """Comparison index j of node `position`, counted from the rising node-0 tap."""
    return (4 * position) % COMPARISONS_PER_LAP


def _edges_after(offset, latency):
    """Node-0 edges at offset + 7p (p >= 1) that come before the counter gate."""
    count = 0
    while COMPARISONS_PER_LAP * (count + 1) + offset < latency:
        count += 1
    return count


def _gate_margin(offset, latency):
    """Distance, in comparisons, from the counter gate to its nearest node-0 edge."""
    nearest = min(abs(COMPARISONS_PER_LAP * p + offset - latency) for p in range(0, 64))
    return nearest


def lap_count(rise, fall, j, latency):
    """Laps N of one ring at the coincidence, from its two node-0 counters.

    latency is the delay from the coincidence edge to the counter gate, in
    comparisons of that ring (one comparison is two stage delays).  The counter
    whose node-0 edges lie farther from the gate is used, and the edges it
    counted after the coincidence are taken off.
    """
    rise_offset = -j
    fall_offset = -((j + 3) % COMPARISONS_PER_LAP) - 0.5
    if _gate_margin(rise_offset, latency) >= _gate_margin(fall_offset, latency):
        return rise - _edges_after(rise_offset, latency), "rise"
    # the launch itself is a falling node-0 edge
    laps = fall - 1 - _edges_after(fall_offset, latency) + (1 if j <= 3 else 0)
    return laps, "fall"


@dataclass(frozen=True)
class Calibration:
    """Ring periods from the start-up calibration, in ns."""

    slow_period: float
    fast_period: float

    @property
    def lsb(self):
        return (self.slow_period - self.fast_period) / COMPARISONS_PER_LAP

    def check(self):
        for name in ("slow_period", "fast_period"):
            value = getattr(self, name)
            if not isinstance(value, (int, float)) or value != value or value <= 0:
                raise DecodeError(f"{name} must be a positive number, got {value!r}")
        if self.lsb <= 0:
            raise DecodeError(
                f"slow period {self.slow_period} ns is not longer than fast period {self.fast_period} ns")


def ring_laps(counts, calibration, fire_latency):
    """Slow and fast laps at the coincidence, each with the counter it came from."""
    j = tap_index(counts.position)
    slow_latency = fire_latency * calibration.fast_period / calibration.slow_period
    slow = lap_count(counts.slow_rise, counts.slow_fall, j, slow_latency)
    fast = lap_count(counts.fast_rise, counts.fast_fall, j, fire_latency)
    return slow, fast


def decode(counts, calibration, fire_latency):
    """Interval in ns, with the launch offset t_0 left in.

    fire_latency is the delay from the coincidence fast edge to the counter
    gate, in fast comparisons.
    """
    counts.check()
    calibration.check()
    (slow_laps, _), (fast_laps, _) = ring_laps(counts, calibration, fire_latency)
    if slow_laps < 0 or fast_laps < 0:
        raise DecodeError(f"counts {counts} give negative laps ({slow_laps}, {fast_laps})")
    # an interval under one LSB is caught one relative lap late, with the slow ring a lap behind
    if slow_laps < fast_laps - 1:
        raise DecodeError(f"fast ring counted {fast_laps} laps against {slow_laps} of the slow ring")
    j = tap_index(counts.position)
    return (slow_laps * calibration.slow_period - fast_laps * calibration.fast_period
            + (j - 3.5) * calibration.lsb)


def coded_reading(counts, calibration, fire_latency):
    """Interval in ns with the seam rule of the output coding applied.

    T_S/LSB is not an integer, so the last code of every slow lap (the seam code) is only
    frac(T_S/LSB) of an LSB wide. Under half an LSB it is merged with the first code of the next
    slow lap, and both read the middle of the two.
    """
    reading = decode(counts, calibration, fire_latency)
    (slow_laps, _), (fast_laps, _) = ring_laps(counts, calibration, fire_latency)
    laps_per_lsb = calibration.slow_period / calibration.lsb
    fraction = laps_per_lsb - math.floor(laps_per_lsb)
    if fraction >= 0.5:
        return reading
    # place of the reading in its slow lap, in LSB from the lap's start
    place = (reading - (slow_laps - fast_laps) * calibration.slow_period) / calibration.lsb
    if place > laps_per_lsb + 0.5:
        return reading + fraction * calibration.lsb / 2
    if place < 2.0:
        return reading - fraction * calibration.lsb / 2
    return reading


def search_code(lsb_of, target, codes=32):
    """Code whose LSB lies nearest the target, by bisection on a rising LSB.

    `lsb_of(code)` gives the measured LSB, or infinity where the code gives none.
    """
    low, high = 0, codes - 1
    while high - low > 1:
        middle = (low + high) // 2
        if lsb_of(middle) < target:
            low = middle
        else:
            high = middle
    return min((low, high), key=lambda code: abs(lsb_of(code) - target))


def code_across(code, lsb, target, codes=32):
    """The neighbour of `code` whose LSB lies on the other side of the target, on a rising LSB,
    or None at the end of the range."""
    neighbour = code + 1 if lsb < target else code - 1
    return neighbour if 0 <= neighbour < codes else None


def latency_window(counts, calibration, laps, assumed=FIRE_LATENCY, span=8.0, step=0.05):
    """Assumed FIRE latencies around `assumed` that decode to the true (slow, fast) laps.

    Returns the lowest and highest value of the unbroken run of good values that holds
    `assumed`, or None when `assumed` itself decodes wrongly.
    """
    counts.check()
    calibration.check()

    def good(latency):
        (slow, _), (fast, _) = ring_laps(counts, calibration, latency)
        return (slow, fast) == tuple(laps)

    if not good(assumed):
        return None
    low = high = assumed
    for _ in range(int(span / step)):
        if not good(low - step):
            break
        low -= step
    for _ in range(int(span / step)):
        if not good(high + step):
            break
        high += step
    return low, high
