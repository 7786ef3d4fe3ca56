"""Launch edges of the qualifier read from its waveforms"""

from dataclasses import dataclass

from .waveforms import WaveformError, edges

# a launch output is read at these fractions of the supply, so that a runt shows as an edge too
LEVELS = (0.1, 0.5, 0.9)


@dataclass
class Launches:
    """The launch edges of one run, times in ps."""

    # crossings of the launch output at each of LEVELS
    crossings: tuple
    # each rise at half the supply as (STOP edge it follows, lateness against an on-time launch)
    rises: list

    @property
    def edges(self):
        """Crossings at the level that saw most; one clean launch gives exactly one."""
        return max(self.crossings)

    def first_edge_taken(self, stop_edges):
        """True when the first launch follows the first STOP edge."""
        return bool(self.rises) and self.rises[0][0] == stop_edges[0]


def stop_rises(times, stop, vdd):
    """Rising STOP edges at half the supply."""
    found = [t for t, level in edges(times, stop, vdd / 2) if level == 1]
    if not found:
        raise WaveformError("no rising STOP edge")
    return found


def read_launches(times, launch, stop, vdd, on_time):
    """Launch edges after the first STOP edge, each rise timed against the STOP edge before it.

    `on_time` is the STOP to launch delay of a launch that no order decision held up. A rise
    before the first STOP edge is an error, since nothing may launch the fast ring then.
    """
    if len(times) != len(launch) or len(times) != len(stop):
        raise WaveformError("time, launch and STOP columns differ in length")
    stops = stop_rises(times, stop, vdd)
    crossings = []
    for level in LEVELS:
        crossings.append(sum(1 for t, _ in edges(times, launch, level * vdd) if t > stops[0]))
    rises = []
    for t, level in edges(times, launch, vdd / 2):
        if level != 1:
            continue
        before = [edge for edge in stops if edge < t]
        if not before:
            raise WaveformError(f"launch at {t:.1f} ps before the first STOP edge")
        rises.append((before[-1], t - before[-1] - on_time))
    return Launches(tuple(crossings), rises)
