"""FREE-mode figures from a whole-converter run"""

from dataclasses import dataclass

import numpy as np

from .waveforms import WaveformError, edges, read_table

RING_ZERO = {"slow": "v(xdut.xcore.s0)", "fast": "v(xdut.xcore.f0)"}
# outputs that must never rise while FREE is high
HELD = {"DONE": "v(done)", "VALID": "v(valid)", "FIRE": "v(xdut.fire)"}
LAUNCHES = {"slow": "v(xdut.launch_s)", "fast": "v(xdut.launch_f)"}
COLUMNS = ("v(free)", "v(ready)", *HELD.values(), *RING_ZERO.values(), *LAUNCHES.values())
# READY falls through the reset gate and its flop's reset path, well inside this time
READY_FALL = 1.0


@dataclass
class FreeRun:
    """Edges of one FREE window, times in ns."""

    free_rise: float
    free_fall: float
    # rises of each held output between the FREE edges
    rises: dict
    # highest READY level from READY_FALL after FREE rises until FREE falls
    ready_peak: float
    # first READY rise after FREE falls, or None
    ready_back: float
    # node-0 rises of each ring between the FREE edges
    ring_rises: dict
    # first rise of each launch after FREE rises
    launches: dict

    def count(self, ring):
        return len(self.ring_rises[ring])

    def period(self, ring):
        """Mean lap from the second node-0 rise to the last, past the ring's launch."""
        rises = self.ring_rises[ring]
        if len(rises) < 3:
            raise WaveformError(f"{len(rises)} {ring} node-0 rises while FREE is high, too few to time a lap")
        return (rises[-1] - rises[1]) / (len(rises) - 2)

    @property
    def launch_skew(self):
        """Fast launch less slow launch."""
        return self.launches["fast"] - self.launches["slow"]


def read_free_run(path, threshold):
    """FREE window of a run written by wrdata with the COLUMNS, one rise and one fall of FREE."""
    table = read_table(path)
    missing = [name for name in COLUMNS if name not in table]
    if missing:
        raise WaveformError(f"{path}: no column {', '.join(missing)}")
    times = table["time"] * 1e9

    # find the FREE window
    free = edges(times, table["v(free)"], threshold)
    if [level for _, level in free] != [1, 0]:
        raise WaveformError(f"{path}: FREE must rise once and then fall once, edges {free}")
    (rise, _), (fall, _) = free

    def rises(name, start, end):
        return [t for t, level in edges(times, table[name], threshold) if level == 1 and start < t < end]

    # count what rose while FREE was high
    held = {output: len(rises(name, rise, fall)) for output, name in HELD.items()}
    ring = {name: rises(column, rise, fall) for name, column in RING_ZERO.items()}
    inside = (times >= rise + READY_FALL) & (times <= fall)
    if not inside.any():
        raise WaveformError(f"{path}: FREE is high for under {READY_FALL} ns")
    ready_peak = float(np.max(table["v(ready)"][inside]))
    back = rises("v(ready)", fall, times[-1] + 1.0)

    # time both launches from FREE
    launches = {}
    for name, column in LAUNCHES.items():
        found = rises(column, rise - 0.5, fall)
        if not found:
            raise WaveformError(f"{path}: the {name} launch did not rise with FREE")
        launches[name] = found[0]
    return FreeRun(rise, fall, held, ready_peak, back[0] if back else None, ring, launches)
