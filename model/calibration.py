"""Start-up calibration against the reference clock"""

import math
from dataclasses import dataclass

import numpy as np

from sawvern.decoder import Calibration, search_code

from .timing import NODES, PAIR_BEFORE, RingModel

CLOCK_PERIOD = 5.0
# 12,800 CLK cycles, 64 us a ring
WINDOW_CYCLES = 12800
TARGET_LSB = 0.020
# points of the lead average over one slow lap
LEAD_POINTS = 2000


def free_period(ring, slow_period):
    """Mean lap of a ring while both run free, in ns.

    Free-running rings slip past each other by one LSB a comparison, so over a calibration
    window every comparison sees every slow lead of the lap equally often.
    """
    leads = (np.arange(LEAD_POINTS) + 0.5) / LEAD_POINTS * slow_period - PAIR_BEFORE * slow_period
    shift = NODES * float(np.mean(ring.shift.at(leads, True) + ring.shift.at(leads, False)))
    return ring.alone.period + ring.far.period + shift


def counted_period(period, window, phase):
    """Period from the rising node-0 edges counted in a window that opens `phase` laps after one."""
    if period <= 0 or window <= 0 or not 0 <= phase < 1:
        raise ValueError(f"period {period}, window {window} and phase {phase} are out of range")
    count = math.floor(window / period + phase)
    if count < 1:
        raise ValueError(f"a {window} ns window counts no lap of {period} ns")
    return window / count


@dataclass(frozen=True)
class Counting:
    """Both rings counted over one CLK window of `cycles` cycles."""

    cycles: int = WINDOW_CYCLES

    @property
    def window(self):
        return self.cycles * CLOCK_PERIOD

    def measure(self, slow_period, fast_period, slow_phase=0.5, fast_phase=0.5):
        """Calibration read from the counts of one window."""
        return Calibration(counted_period(slow_period, self.window, slow_phase),
                           counted_period(fast_period, self.window, fast_phase))


def fraction_error(true, measured):
    """Error of frac(T_S/LSB) in LSB, folded into [-0.5, 0.5)."""
    error = measured.slow_period / measured.lsb - true.slow_period / true.lsb
    return (error + 0.5) % 1.0 - 0.5


@dataclass
class TrimSearch:
    """The calibration's TRIM search on the model's free-running rings."""

    slow_at: object
    fast: RingModel
    counting: Counting = Counting()
    target: float = TARGET_LSB

    def periods(self, code):
        slow = self.slow_at(code)
        slow_period = free_period(slow, slow.alone.period + slow.far.period)
        return slow_period, free_period(self.fast, slow_period)

    def measured(self, code, phases=(0.5, 0.5)):
        return self.counting.measure(*self.periods(code), *phases)

    def search(self):
        """Code nearest the target LSB and its measured calibration."""
        lsb = {}

        def lsb_of(code):
            if code not in lsb:
                calibration = self.measured(code)
                lsb[code] = calibration.lsb if calibration.lsb > 0 else math.inf
            return lsb[code]

        code = search_code(lsb_of, self.target)
        return code, self.measured(code)
