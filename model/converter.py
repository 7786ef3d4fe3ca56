"""Conversion on the model's rings"""

from dataclasses import dataclass, field

from sawvern.decoder import FIRE_LATENCY, Calibration, DecodeError, coded_reading, decode
from sawvern.events import Converter

from .timing import NODES, RingPair

# comparisons after the expected coincidence that a run goes on for, to reach FIRE
FIRE_ROOM = 16


@dataclass(frozen=True)
class Detection:
    """Detect-path timing, in ns.

    `offsets` is the slow lead at the ring nodes at which each position's stored decision
    flips to slow-first, `tap_delay` the ring node to buffered tap delay, `fire_delay` the compare
    clock to counter gate delay, and `handover` the arbiter's grant hand-over time.
    """

    tap_delay: float = 0.0
    fire_delay: float = 0.0
    offsets: tuple = (0.0,) * NODES
    handover: float = 0.0

    def events(self):
        return Converter(0.0, 0.0, tap_delay=self.tap_delay, fire_delay=self.fire_delay,
                         arbiter_offset=tuple(self.offsets), handover=(self.handover,) * NODES)


@dataclass
class ModelConverter:
    """Rings, detection rule, lap counters and decoder of one corner and sample."""

    rings: RingPair
    detection: Detection
    calibration: Calibration
    fire_latency: float = FIRE_LATENCY
    _events: Converter = field(init=False, repr=False)

    def __post_init__(self):
        self.calibration.check()
        self._events = self.detection.events()

    def horizon(self, interval, whole=False):
        """End of a run, in ns after START: the expected coincidence and room for FIRE, or a
        whole relative lap and that room when `whole` is set."""
        slow, fast = self.calibration.slow_period, self.calibration.fast_period
        lsb = self.calibration.lsb
        comparisons = slow / lsb + 1
        if not whole:
            # a residue under one LSB is caught a relative lap later
            residue = interval % slow
            comparisons = residue / lsb if residue > 2 * lsb else comparisons
        return interval + (comparisons + FIRE_ROOM) * fast / NODES

    def counts(self, interval, rng=None):
        """Lap counts and position latched at FIRE, or None when nothing fires."""
        generator = rng.bit_generator.state if rng is not None else None
        for whole in (False, True):
            if generator is not None:
                rng.bit_generator.state = generator
            slow, fast = self.rings.run(interval, self.horizon(interval, whole), rng)
            found = self._events.detect(slow.edges(), fast.edges())
            if found is not None:
                return found
        return None

    def reading(self, interval, rng=None, coded=True):
        """Decoded interval in ns; the seam rule applies unless `coded` is False."""
        counts = self.counts(interval, rng)
        if counts is None:
            raise DecodeError(f"no coincidence fired for {interval:.4f} ns")
        if coded:
            return coded_reading(counts, self.calibration, self.fire_latency)
        return decode(counts, self.calibration, self.fire_latency)
