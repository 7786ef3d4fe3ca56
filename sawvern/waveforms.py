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


def launch_time(node_edges, until, stages=7):
    """Launch of a ring, in the time unit of its edges, and its rise and fall stage delays.

    Every stage delay after the launch switches one node, so the n-th edge of all nodes
    together comes after the launch by the rise and fall delays of the n edges before it.
    A least-squares fit of the edges of whole laps before `until` gives the launch.
    """
    events = sorted((t, level) for node in node_edges for t, level in node if t < until)
    lap = 2 * stages
    usable = len(events) // lap * lap
    if usable < lap:
        raise WaveformError(f"{len(events)} ring edges before {until}, under one lap")
    rises = np.cumsum([level for _, level in events[:usable]])
    falls = np.arange(1, usable + 1) - rises
    design = np.column_stack([np.ones(usable), rises, falls])
    (launch, rise, fall), *_ = np.linalg.lstsq(design, np.array([t for t, _ in events[:usable]]), rcond=None)
    return float(launch), float(rise), float(fall)
