"""The model of one corner and mismatch sample, from its block runs"""

from dataclasses import dataclass, field, replace

from sawvern.decoder import FIRE_LATENCY, search_code

from .blocks import PROBES, CoreRuns, RingRun, Sweep, dac_levels
from .calibration import TARGET_LSB, Counting, TrimSearch
from .converter import Detection, ModelConverter
from .timing import LAP, NODES, LeadShift, RingModel, RingPair, StageDelays


@dataclass
class Sample:
    """Block-run results of one sample and the model built from them."""

    ring: RingRun
    sweep: Sweep
    search: TrimSearch = field(init=False)

    def __post_init__(self):
        # the sweep times the slow ring alone at its own code exactly
        self.ring.slow[self.sweep.code] = self.sweep.slow_alone
        self.ring.launch[self.sweep.code] = self.sweep.launch["slow"]
        self.fast = RingModel(self.sweep.fast_far, shift=self.sweep.fast_shift,
                              first_lap=self.sweep.fast_first_lap)
        self.search = TrimSearch(self.slow_at, self.fast, Counting())

    def with_arbiter_load(self, scale):
        """The model with the arbiters' state-dependent load on the ring nodes scaled, as an
        isolated arbiter input would leave it: the lead shifts and the slow ring's step from its
        delays alone to its delays at far leads."""
        sweep = replace(self.sweep,
                        slow_far=_scaled(self.sweep.slow_far, scale),
                        slow_shift=_scaled_shift(self.sweep.slow_shift, scale),
                        fast_shift=_scaled_shift(self.sweep.fast_shift, scale))
        ring = replace(self.ring, slow=dict(self.ring.slow), launch=dict(self.ring.launch))
        return Sample(ring, sweep)

    def with_stage_mismatch(self, scale):
        """The model with every stage's difference from its ring's mean delay scaled, as devices
        of 1/scale^2 times the area would leave it."""
        ring = replace(self.ring, slow={code: _spread(delays, scale) for code, delays in self.ring.slow.items()},
                       launch=dict(self.ring.launch))
        sweep = replace(self.sweep, slow_alone=_spread(self.sweep.slow_alone, scale),
                        fast_far=_spread(self.sweep.fast_far, scale))
        return Sample(ring, sweep)

    def slow_at(self, code):
        return RingModel(self.ring.slow_at(code), self.sweep.slow_far, self.sweep.slow_shift,
                         self.sweep.slow_first_lap)

    def comparison_gains(self, code):
        """Gain of the comparison at each node, in ns: the slow ring's fall of the stage before
        and rise of the node's own stage, less the fast ring's, both running at far leads."""
        slow = self.slow_at(code).alone.shifted(*_steps(self.sweep.slow_far))
        fast = self.fast.alone
        return tuple((slow.fall[k - 1] + slow.rise[k]) - (fast.fall[k - 1] + fast.rise[k]) for k in range(NODES))

    def fire_delay(self):
        """Compare clock to counter gate, placed at the decoder's FIRE latency.

        The compare clock of position k is fast tap k + 1 falling, fifteen fast stages after the
        fast node k edge that the latency counts from.
        """
        stage = self.fast.alone.period / LAP
        return (2 * FIRE_LATENCY - 15) * stage - self.sweep.tap_delay

    def converter(self, code, calibration, offsets=(0.0,) * NODES, jitter=None):
        rings = RingPair(self.slow_at(code), self.fast, slow_launch=self.ring.launch_at(code),
                         fast_launch=self.sweep.launch["fast"], jitter=dict(jitter or {}))
        detection = Detection(tap_delay=self.sweep.tap_delay, fire_delay=self.fire_delay(),
                              offsets=tuple(offsets))
        return ModelConverter(rings, detection, calibration)


def _spread(delays, scale):
    def one(values):
        mean = sum(values) / len(values)
        return tuple(mean + scale * (v - mean) for v in values)

    return StageDelays(one(delays.rise), one(delays.fall))


def _scaled(delays, scale):
    return StageDelays(tuple(scale * v for v in delays.rise), tuple(scale * v for v in delays.fall))


def _scaled_shift(shift, scale):
    return LeadShift(shift.leads, tuple(scale * v for v in shift.rise), tuple(scale * v for v in shift.fall))


def _steps(delays):
    return delays.rise, delays.fall


def run_blocks(context, probes=PROBES):
    """DAC levels, the ring run and the lead sweep at the provisional code, in one session."""
    levels = dac_levels(context)
    runs = CoreRuns(context)
    try:
        ring = runs.ring_run(levels, probes)
        provisional = search_code(ring.provisional_lsb, TARGET_LSB)
        print(f"provisional code {provisional}: LSB {ring.provisional_lsb(provisional) * 1e3:.2f} ps "
              "with the slow ring alone", flush=True)
        sweep = runs.sweep(provisional, ring)
    finally:
        runs.close()
    return Sample(ring, sweep)


def trim(context):
    """TRIM code from the model's search, its calibration, and the model it came from."""
    sample = run_blocks(context)
    code, calibration = sample.search.search()
    slow_period, fast_period = sample.search.periods(code)
    print(f"model search: code {code}, LSB {calibration.lsb * 1e3:.3f} ps by counting the free-running rings "
          f"(T_S {slow_period:.5f} ns, T_F {fast_period:.5f} ns)", flush=True)
    return code, calibration, sample
