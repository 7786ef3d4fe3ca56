"""Transfer curve, DNL, INL and single-shot precision of the model"""

import math
from dataclasses import dataclass

import numpy as np

SWEEP_START = 0.0
SWEEP_STOP = 5.0
# coarse step of the sweep and the width to which each code edge is bisected, in ns
COARSE = 0.008
FINE = 0.0004
PRECISION_INTERVAL = 4.9
PRECISION_SHOTS = 1000


class LinearityError(ValueError):
    pass


# readings closer than this are one step of the sweep, in ns, and closer than MERGE of an LSB one code
SAME_CODE = 1e-7
MERGE = 0.1


@dataclass(frozen=True)
class Transfer:
    """Transfer curve as segments: intervals from edges[i] to edges[i+1] read readings[i]."""

    edges: tuple
    readings: tuple

    def codes(self, lsb):
        """Output codes in reading order: each reading with the total width of the intervals that
        give it, the middle of those intervals and whether the sweep's ends cut it.

        Readings closer than MERGE of an LSB are one code, because the output word rounds them
        alike: near a whole slow lap a residue caught a relative lap late can read within a
        fraction of a picosecond of the next residue's code.
        """
        edges = np.array(self.edges)
        found = []
        order = np.argsort(self.readings, kind="stable")
        for index in order:
            reading = self.readings[index]
            width = edges[index + 1] - edges[index]
            middle = (edges[index + 1] + edges[index]) / 2
            cut = index in (0, len(self.readings) - 1)
            if found and reading - found[-1][0] < MERGE * lsb:
                first, total, moment, was_cut = found[-1]
                found[-1] = (first, total + width, moment + middle * width, was_cut or cut)
            else:
                found.append((reading, width, middle * width, cut))
        return [(reading, width, moment / width, cut) for reading, width, moment, cut in found if width > 0]


def transfer(read, start=SWEEP_START, stop=SWEEP_STOP, coarse=COARSE, fine=FINE):
    """Transfer curve of `read(interval) -> reading`, each code edge bisected to `fine`."""
    grid = np.arange(start, stop + coarse / 2, coarse)
    values = [read(float(t)) for t in grid]
    edges, readings = [float(grid[0])], [values[0]]
    for low, high, before, after in zip(grid, grid[1:], values, values[1:]):
        if abs(after - before) < SAME_CODE:
            continue
        # bisect every change inside the step; a code narrower than the step shows up here too
        low, left = float(low), before
        while True:
            a, b = low, float(high)
            while b - a > fine:
                middle = (a + b) / 2
                if abs(read(middle) - left) < SAME_CODE:
                    a = middle
                else:
                    b = middle
            value = read(b)
            edges.append(b)
            readings.append(value)
            if abs(value - after) < SAME_CODE:
                break
            low, left = b, value
    edges.append(float(grid[-1]))
    return Transfer(tuple(edges), tuple(readings))


def non_monotonic(curve):
    """Places where a longer interval reads less than a shorter one, as (interval, fall in ns)."""
    return [(curve.edges[i + 1], curve.readings[i] - curve.readings[i + 1])
            for i in range(len(curve.readings) - 1) if curve.readings[i + 1] < curve.readings[i] - SAME_CODE]


def dnl(curve, lsb):
    """DNL of every code the sweep holds whole, in LSB, with -1 for each missing code.

    A code's width is the total width of the intervals that read it, so a non-monotonic curve
    is judged by what each code occupies. Codes cut by the sweep's ends are left out.
    """
    codes = curve.codes(lsb)
    whole = [(reading, width) for reading, width, _, cut in codes if not cut]
    if not whole:
        raise LinearityError("the sweep holds no whole code")
    values = [width / lsb - 1 for _, width in whole]
    readings = np.array([reading for reading, _, _, _ in codes])
    gaps = np.diff(readings) / lsb
    values += [-1.0] * int(np.maximum(np.floor(gaps + 0.5) - 1, 0).sum())
    return np.array(values)


def inl(curve, lsb):
    """INL of every whole code, in LSB: its reading less the middle of the intervals that give
    it, with the mean offset taken out and the gain set by the calibrated LSB."""
    whole = [(reading, middle) for reading, _, middle, cut in curve.codes(lsb) if not cut]
    if not whole:
        raise LinearityError("the sweep holds no whole code")
    error = np.array([reading - middle for reading, middle in whole])
    return (error - error.mean()) / lsb


def worst(values):
    """The value of largest magnitude, keeping its sign."""
    values = np.asarray(values, float)
    if len(values) == 0 or not np.all(np.isfinite(values)):
        raise LinearityError("no finite value to take the worst of")
    return float(values[int(np.argmax(np.abs(values)))])


def precision(read, lsb, rng, interval=PRECISION_INTERVAL, shots=PRECISION_SHOTS):
    """Rms spread of single readings around their mean error, in ns.

    Each shot draws its interval evenly over one LSB around `interval`, so the quantization is
    in the figure, and `read(interval, rng)` adds the rings' jitter.
    """
    errors = []
    for _ in range(shots):
        t = interval + (rng.random() - 0.5) * lsb
        errors.append(read(t, rng) - t)
    return float(np.std(errors)), float(np.mean(errors))


def code_widths(lsb, period, slow_stage_error, fast_stage_error, offsets):
    """Widths in LSB of the codes of one slow lap, by the first-order rule of the converter.

    A code is the interval between two consecutive comparisons' decision flips. Comparison n
    at node k gains the slow less the fast delays of the two edges that lead to its node
    (stage k - 1 falling and stage k rising, as one pair of errors per node), plus the change of
    decision offset from the comparison before, node k - 2. The last code of the lap is the
    seam, frac(T_S/LSB) wide, merged into the next when under half an LSB.
    """
    order = (1, 3, 5, 0, 2, 4, 6)
    comparisons = period / lsb
    whole = int(math.floor(comparisons))
    widths = []
    for n in range(whole):
        node = order[n % 7]
        before = order[(n - 1) % 7]
        gain = slow_stage_error[node] - fast_stage_error[node]
        widths.append(1.0 + (gain + offsets[node] - offsets[before]) / lsb)
    seam = comparisons - whole
    if seam < 0.5:
        widths[-1] += seam
    else:
        widths.append(seam)
    return np.array(widths)


def pass_probability(lsb, period, stage_sigma, offset_sigma, limit, rng, draws=1000):
    """Share of draws whose worst code width error over one lap stays within the limit."""
    passed = 0
    for _ in range(draws):
        slow = rng.normal(0.0, stage_sigma, 7)
        fast = rng.normal(0.0, stage_sigma, 7)
        offsets = rng.normal(0.0, offset_sigma, 7)
        widths = code_widths(lsb, period, slow - slow.mean(), fast - fast.mean(), offsets)
        if np.max(np.abs(widths - 1.0)) <= limit:
            passed += 1
    return passed / draws
