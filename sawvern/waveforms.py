"""Edges read from ngspice waveforms"""

import numpy as np


class WaveformError(ValueError):
    pass


def read_table(path):
    """Columns of a wrdata file written with one scale and vector names."""
    with open(path) as handle:
        header = handle.readline().split()
    if len(header) < 2 or header[0] != "time":
        raise WaveformError(f"{path}: no 'time' header")
    data = np.loadtxt(path, skiprows=1, ndmin=2)
    if data.shape[0] < 2 or data.shape[1] != len(header):
        raise WaveformError(f"{path}: {data.shape} does not fit {len(header)} columns")
    return {name: data[:, index] for index, name in enumerate(header)}


def edges(times, values, threshold):
    """Crossings of the threshold as (time, level after), linearly interpolated."""
    above = values > threshold
    found = []
    for index in np.nonzero(above[1:] != above[:-1])[0]:
        t0, t1 = times[index], times[index + 1]
        v0, v1 = values[index], values[index + 1]
        crossing = t0 + (threshold - v0) * (t1 - t0) / (v1 - v0)
        found.append((float(crossing), 1 if above[index + 1] else 0))
    return found
