"""Ring-stage jitter from .noise"""

import argparse
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from sawvern.decoder import Calibration  # noqa: E402
from sawvern.extraction import NetlistError, net_caps, subcircuit  # noqa: E402
from sawvern.spice import Context, SimulationError, run  # noqa: E402
from sawvern.top import catch_up  # noqa: E402

BOLTZMANN = 1.380649e-23
EDGES = ("slow_rise", "slow_fall", "fast_rise", "fast_fall")
STAGES = 7
SOURCE_OHMS = 50
CIRCUITS = ("ring_slow", "ring_fast", "arbiter", "tapbuf", "trim_dac")
CORE = "core"
# The hold inductor is a short at DC and, at 1 H, open above about 100 kHz against a stage's output.
HOLD_HENRIES = 1.0
SWEEP = (1.0, 100e9, 10)
# The white floor is read above the flicker and below 1/(2 t_w), the noise bandwidth of the window.
WHITE_LOW = 100e6
SPECTRUM_POINTS = 100
VBN_TOLERANCE = 0.001
PULSE_START = 0.2
PULSE_WIDTH = 1.2
EDGE = 0.1
STOP_TIME = 2.6
# windows within 0.2 ps of a 2 ps step at tt, in a sixth of the time
TIME_STEP = 0.02
INTERVAL = 4.9
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
SCALAR = re.compile(rf"^([a-z_]+) = ({NUMBER})$")
VECTOR = re.compile(rf"^([a-z_]+) = ({NUMBER}(?: {NUMBER})*)$")


class NoiseError(RuntimeError):
    pass


@dataclass
class EdgeJitter:
    """Timing jitter of one edge and the figures it came from, SI units."""

    edge: str
    density: float
    current: float
    window: float
    flicker_corner: float
    window_ratio: float

    @property
    def sigma(self):
        return edge_sigma(self.density, self.current, self.window)

    @property
    def sigma_ps(self):
        return self.sigma * 1e12

    def describe(self):
        return (f"{self.edge}_jitter_ps = {self.sigma_ps:.4f} (estimate from .noise: "
                f"S_i {self.density:.3e} A^2/Hz, I {self.current * 1e6:.1f} uA, "
                f"t_w {self.window * 1e12:.1f} ps, flicker corner {self.flicker_corner / 1e6:.1f} MHz, "
                f"whole-spectrum window variance {self.window_ratio:.3f} of the white)")


# arithmetic

def thermal_density(resistance, temperature):
    """One-sided current noise density of a resistor, A^2/Hz."""
    return 4 * BOLTZMANN * temperature / resistance


def edge_sigma(density, current, window):
    """RMS edge shift of a node charged by `current` for `window` with white noise `density`."""
    for name, value in (("density", density), ("current", current), ("window", window)):
        if not math.isfinite(value) or value <= 0:
            raise NoiseError(f"{name} must be a positive number, got {value!r}")
    return math.sqrt(density * window / 2) / current


def white_density(spectrum, band):
    """Floor of a spectrum inside a band, with its frequency."""
    inside = [(density, frequency) for frequency, density in spectrum if band[0] <= frequency <= band[1]]
    if not inside:
        raise NoiseError(f"no spectrum point between {band[0]:.3g} and {band[1]:.3g} Hz")
    density, frequency = min(inside)
    return density, frequency


def flicker_corner(spectrum, white, below):
    """Frequency under `below` where the density falls through twice the white, log interpolated."""
    points = [(frequency, density) for frequency, density in spectrum if frequency <= below]
    for (low_f, low_d), (high_f, high_d) in zip(reversed(points[:-1]), reversed(points[1:])):
        if low_d >= 2 * white > high_d:
            fraction = math.log(low_d / (2 * white)) / math.log(low_d / high_d)
            return math.exp(math.log(low_f) + fraction * math.log(high_f / low_f))
    raise NoiseError(f"the density never rises to twice the white {white:.3e} A^2/Hz below {below:.3g} Hz")


def window_variance(spectrum, window):
    """Charge variance over the window from a sampled one-sided spectrum, C^2.

    Integrates S(f) (sin(pi f t_w) / (pi f))^2 in log frequency, trapezoid between the points, with
    the end densities carried on below and above the sweep.
    """
    def weighted(frequency, density):
        # above 1/t_w the samples cannot follow sin^2, so its mean of 1/2 is taken
        if frequency * window >= 1:
            return density * frequency / (2 * (math.pi * frequency) ** 2)
        shape = math.sin(math.pi * frequency * window) / (math.pi * frequency)
        return density * shape * shape * frequency

    total = 0.0
    for (low_f, low_d), (high_f, high_d) in zip(spectrum[:-1], spectrum[1:]):
        total += 0.5 * (weighted(low_f, low_d) + weighted(high_f, high_d)) * math.log(high_f / low_f)
    (first_f, first_d), (last_f, last_d) = spectrum[0], spectrum[-1]
    return total + first_d * window ** 2 * first_f + last_d / (2 * math.pi ** 2 * last_f)


def conversion_laps(slow_period, fast_period, interval=INTERVAL):
    """Laps of each ring from its launch to the coincidence, periods and interval in ns."""
    calibration = Calibration(slow_period, fast_period)
    calibration.check()
    fast_time = catch_up(calibration, interval)
    return (interval + fast_time) / slow_period, fast_time / fast_period


def conversion_jitter(jitter, slow_laps, fast_laps):
    """RMS sum over every edge of both rings, in the unit of the edge figures."""
    slow = jitter["slow_rise"] ** 2 + jitter["slow_fall"] ** 2
    fast = jitter["fast_rise"] ** 2 + jitter["fast_fall"] ** 2
    return math.sqrt(STAGES * (slow_laps * slow + fast_laps * fast))


def coherent_jitter(jitter, slow_laps, fast_laps):
    """RMS of a part that repeats on every pass of a stage and is independent between stages."""
    slow = jitter["slow_rise"] ** 2 + jitter["slow_fall"] ** 2
    fast = jitter["fast_rise"] ** 2 + jitter["fast_fall"] ** 2
    return math.sqrt(STAGES * (slow_laps ** 2 * slow + fast_laps ** 2 * fast))


# extracted wiring

def node_capacitance(netlist):
    """Mean extracted capacitance of the slow and fast ring nodes and tap nets, in fF."""
    path = Path(netlist)
    if not path.exists():
        raise NoiseError(f"no netlist at {path}")
    try:
        body = subcircuit(path.read_text().splitlines(), CORE)
        capacitors = [line for line in body if line.split() and line.split()[0][0] in "cC"]
        if not capacitors:
            raise NoiseError(f"{path}: the {CORE} cell carries no extracted capacitance; "
                             "the jitter estimate needs the extracted core, not its schematic")
        totals = net_caps(capacitors)
    except NetlistError as error:
        raise NoiseError(f"{path}: {error}") from error
    means = {}
    for name, prefix in (("slow", "s"), ("fast", "f"), ("slow_tap", "as"), ("fast_tap", "af")):
        nets = [f"{prefix}{stage}" for stage in range(STAGES)]
        missing = [net for net in nets if net not in totals]
        if missing:
            raise NoiseError(f"{path}: no extracted capacitance on {', '.join(missing)} in {CORE}; "
                             "the jitter estimate needs the extracted core, not its schematic")
        means[name] = sum(totals[net] for net in nets) / STAGES
    return means


# decks

def preamble(context, title, klu):
    lines = [f"* {title}"]
    if klu:
        lines.append(".option klu")
    lines.append(f".include {context.header}")
    lines += [f".include {ROOT / 'circuits' / name}.spice" for name in CIRCUITS]
    return lines


def loads(caps):
    """Ring-node loads and three-stage chains of both rings."""
    lines = []
    for ring, pins in (("slow", "node other"), ("fast", "other node")):
        lines += [
            f".subckt {ring}_node_load node other vdd vss",
            "xtap node tap vdd vss tapbuf",
            "xdrv tap vss vss vdd vdd drv sky130_fd_sc_hd__buf_2",
            "xcnt tap vss vss vdd vdd cnt sky130_fd_sc_hd__buf_2",
            f"xarb {pins} first_a first_b vdd vss arbiter",
            "xload_a first_a vss vss vdd vdd load_a sky130_fd_sc_hd__inv_1",
            "xload_b first_b vss vss vdd vdd load_b sky130_fd_sc_hd__inv_1",
            f"cwire node vss {caps[ring]:.4f}f",
            f"cwire_tap tap vss {caps[ring + '_tap']:.4f}f",
            f".ends {ring}_node_load",
            "",
        ]
    for ring, stage, bias in (("slow", "ring_slow_stage", " vbn"), ("fast", "ring_fast_stage", "")):
        lines += [
            f".subckt {ring}_chain in out{bias} other vdd vss",
            f"xprevious in vdd pre{bias} vdd vss {stage}",
            f"xload_pre pre other vdd vss {ring}_node_load",
            f"xstage pre vdd out{bias} vdd vss {stage}",
            f"xload_out out other vdd vss {ring}_node_load",
            f"xnext out vdd next{bias} vdd vss {stage}",
            f"xload_next next other vdd vss {ring}_node_load",
            f".ends {ring}_chain",
            "",
        ]
    return lines


def trim_dac(vdd, code, output="vbn"):
    """Trim DAC with its code through 50 ohm."""
    lines = []
    for bit in range(5):
        level = vdd if (code >> bit) & 1 else 0.0
        lines += [f"v{output}_trim{bit} {output}_trim{bit}_source 0 {level}",
                  f"r{output}_trim{bit} {output}_trim{bit}_source {output}_trim{bit} {SOURCE_OHMS}"]
    bits = " ".join(f"{output}_trim{bit}" for bit in range(5))
    lines.append(f"x{output}_dac {bits} {output} vdd 0 trim_dac")
    return lines


def supplies(vdd, code):
    lines = [f"vsupply vdd 0 {vdd}"] + trim_dac(vdd, code)

    # the other arbiter inputs as in a conversion, where the slow edges lead: fast nodes low while
    # the slow nodes switch, slow nodes high while the fast nodes switch
    lines += ["vheld_low held_low_source 0 0", f"rheld_low held_low_source held_low {SOURCE_OHMS}",
              f"vheld_high held_high_source 0 {vdd}", f"rheld_high held_high_source held_high {SOURCE_OHMS}"]
    return lines


def chain(ring, name, node_in, node_out):
    bias = " vbn" if ring == "slow" else ""
    held = "held_low" if ring == "slow" else "held_high"
    return f"x{name} {node_in} {node_out}{bias} {held} vdd 0 {ring}_chain"


def noise_deck(context, code, caps):
    """Operating point and .noise of the four edges, each stage output held at VDD/2 in DC only."""
    vdd = context.vdd
    lines = preamble(context, f"ring-stage noise at code {code}", klu=False)
    lines += [""] + loads(caps) + supplies(vdd, code)
    lines += ["", "* stage inputs at their final rails, outputs held through an inductor",
              f"vhalf half 0 {vdd / 2}"]
    for edge in EDGES:
        ring, direction = edge.split("_")
        # the previous stage's input is the opposite of the stage input
        level = vdd if direction == "rise" else 0.0
        lines += [f"v{edge} {edge}_source 0 {level}",
                  f"r{edge} {edge}_source {edge}_in {SOURCE_OHMS}",
                  chain(ring, edge, f"{edge}_in", edge),
                  f"l{edge} {edge} half {HOLD_HENRIES}",
                  f"i{edge} 0 {edge} dc 0 ac 1"]

    start, stop, per_decade = SWEEP
    controls = [".control", "set num_threads=1", "op", "let bias = v(vbn)", 'echo "noise_vbn = $&bias"']
    for edge in EDGES:
        controls += [f"let {edge}_i = i(l{edge})", f'echo "{edge}_current = $&{edge}_i"']
    for number, edge in enumerate(EDGES):
        # unquoted, so that echo writes the whole vector on one line
        controls += [f"noise v({edge}) i{edge} dec {per_decade} {start:g} {stop:g}",
                     f"setplot noise{2 * number + 1}",
                     f"echo {edge}_frequency = $&frequency",
                     f"echo {edge}_density = $&inoise_spectrum"]
    controls += [".endc", ".end", ""]
    return "\n".join(lines + [""] + controls)


def pulse(vdd):
    """One high pulse, 100 ps edges, times in ns."""
    points = [(0.0, 0.0), (PULSE_START - EDGE / 2, 0.0), (PULSE_START + EDGE / 2, vdd),
              (PULSE_START + PULSE_WIDTH - EDGE / 2, vdd), (PULSE_START + PULSE_WIDTH + EDGE / 2, 0.0)]
    return " ".join(f"{time:.4f}n {level:.4f}" for time, level in points)


def window_deck(context, code, caps):
    """Transient of both chains: the stage input falls and then rises, driven by the previous stage."""
    vdd = context.vdd
    half = vdd / 2
    lines = preamble(context, f"ring-stage edges at code {code}", klu=True)
    lines += [""] + loads(caps) + supplies(vdd, code)
    lines += ["", "* previous-stage inputs through 50 ohm"]
    for ring in ("slow", "fast"):
        lines += [f"v{ring} {ring}_source 0 pwl({pulse(vdd)})",
                  f"r{ring} {ring}_source {ring}_in {SOURCE_OHMS}",
                  chain(ring, ring, f"{ring}_in", f"{ring}_out")]
    lines.append(".save v(vbn) " + " ".join(f"v(x{ring}.pre) v({ring}_out)" for ring in ("slow", "fast")))

    controls = [".control", "set num_threads=1", f"tran {TIME_STEP}n {STOP_TIME}n",
                f"meas tran level find v(vbn) at={PULSE_START / 2}n", 'echo "window_vbn = $&level"']
    for ring in ("slow", "fast"):
        for direction, before, after in (("rise", "fall", "rise"), ("fall", "rise", "fall")):
            edge = f"{ring}_{direction}"
            controls += [f"meas tran delay_{edge} trig v(x{ring}.pre) val={half} {before}=1 "
                         f"targ v({ring}_out) val={half} {after}=1",
                         f'echo "{edge}_window = $&delay_{edge}"']
    controls += [".endc", ".end", ""]
    return "\n".join(lines + [""] + controls)


def dac_window_deck(context, code, neighbour, caps):
    """Slow fall and the next rise at two neighbouring codes, each chain on its own DAC.

    A starved fall also slows the next stage's rise through its slope, so the delay is timed over both
    stages, as the LSB counts it.
    """
    vdd = context.vdd
    half = vdd / 2
    lines = preamble(context, f"slow-fall delay against VBN, codes {code} and {neighbour}", klu=True)
    lines += [""] + loads(caps) + [f"vsupply vdd 0 {vdd}"]
    lines += trim_dac(vdd, code, "vbn") + trim_dac(vdd, neighbour, "vbn_neighbour")
    lines += ["vheld_low held_low_source 0 0", f"rheld_low held_low_source held_low {SOURCE_OHMS}"]
    for name, bias in (("slow", "vbn"), ("neighbour", "vbn_neighbour")):
        lines += [f"v{name} {name}_source 0 pwl({pulse(vdd)})",
                  f"r{name} {name}_source {name}_in {SOURCE_OHMS}",
                  f"x{name} {name}_in {name}_out {bias} held_low vdd 0 slow_chain"]
    lines.append(".save v(xslow.pre) v(xslow.next) v(xneighbour.pre) v(xneighbour.next) v(vbn) v(vbn_neighbour)")

    controls = [".control", "set num_threads=1", f"tran {TIME_STEP}n {STOP_TIME}n"]
    for name, bias in (("slow", "vbn"), ("neighbour", "vbn_neighbour")):
        controls += [f"meas tran delay_{name} trig v(x{name}.pre) val={half} rise=1 "
                     f"targ v(x{name}.next) val={half} rise=1",
                     f"meas tran level_{name} find v({bias}) at={PULSE_START / 2}n",
                     f'echo "dac_{name}_window = $&delay_{name}"',
                     f'echo "dac_{name}_vbn = $&level_{name}"']
    controls += [".endc", ".end", ""]
    return "\n".join(lines + [""] + controls)


def dac_noise_deck(context, code):
    """VBN noise of the trim DAC with the seven footers on it, 1 Hz to 100 GHz."""
    vdd = context.vdd
    lines = preamble(context, f"trim DAC noise at code {code}", klu=False)
    lines += ["", f"vsupply vdd 0 {vdd} ac 1"] + trim_dac(vdd, code)
    lines += [f"xfooter{stage} vdd vdd footer{stage} vbn vdd 0 ring_slow_stage" for stage in range(STAGES)]
    start, stop, per_decade = SWEEP
    controls = [".control", "set num_threads=1", "op", "let bias = v(vbn)", 'echo "dac_noise_vbn = $&bias"',
                f"noise v(vbn) vsupply dec {per_decade} {start:g} {stop:g}",
                "setplot noise2", 'echo "dac_noise = $&onoise_total"', ".endc", ".end", ""]
    return "\n".join(lines + [""] + controls)


# log reader

def read_log(text, scalars, spectra=(), points=SPECTRUM_POINTS):
    """Named values and spectra echoed by a deck; a missing, repeated or garbled line fails."""
    vectors = [f"{name}_{part}" for name in spectra for part in ("frequency", "density")]
    values, found = {}, {}
    for number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        head = line.split(" ", 1)[0]
        if head not in scalars and head not in vectors:
            continue
        match = (SCALAR if head in scalars else VECTOR).match(line)
        if not match:
            raise NoiseError(f"log line {number} is garbled: {line[:80]!r}")
        if head in values or head in found:
            raise NoiseError(f"log line {number} repeats {head}")
        if head in scalars:
            values[head] = float(match.group(2))
        else:
            found[head] = [float(word) for word in match.group(2).split()]
    missing = [name for name in list(scalars) + vectors if name not in values and name not in found]
    if missing:
        raise NoiseError(f"not in the log: {', '.join(missing)}")
    for name, value in values.items():
        if not math.isfinite(value):
            raise NoiseError(f"{name} is not a number: {value}")

    spectrum = {}
    for name in spectra:
        frequencies, densities = found[f"{name}_frequency"], found[f"{name}_density"]
        if len(frequencies) != len(densities):
            raise NoiseError(f"{name}: {len(frequencies)} frequencies against {len(densities)} densities")
        if len(frequencies) < points:
            raise NoiseError(f"{name}: {len(frequencies)} spectrum points in the log, {points} expected")
        if any(high <= low for low, high in zip(frequencies, frequencies[1:])):
            raise NoiseError(f"{name}: spectrum frequencies do not rise")
        if any(not math.isfinite(density) or density <= 0 for density in densities):
            raise NoiseError(f"{name}: spectrum density not a positive number")
        spectrum[name] = list(zip(frequencies, densities))
    return values, spectrum


def check_bias(noise, window):
    """The default solver of the .noise deck once gave a false VBN, so it must match KLU's."""
    if abs(noise - window) > VBN_TOLERANCE:
        raise NoiseError(f"VBN {noise:.4f} V in the .noise deck against {window:.4f} V in the transient")


def edge_figures(noise_log, window_log):
    """Jitter of the four edges from the logs of the noise and window decks."""
    values, spectra = read_log(noise_log, [f"{edge}_current" for edge in EDGES] + ["noise_vbn"], EDGES)
    windows, _ = read_log(window_log, [f"{edge}_window" for edge in EDGES] + ["window_vbn"])
    check_bias(values["noise_vbn"], windows["window_vbn"])
    results = {}
    for edge in EDGES:
        current = values[f"{edge}_current"]
        # a rising stage sources current into the hold inductor and a falling one sinks it
        expected = 1 if edge.endswith("rise") else -1
        if current * expected <= 0:
            raise NoiseError(f"{edge}: hold current {current:.3e} A has the wrong sign for the edge")
        window = windows[f"{edge}_window"]
        if window <= 0:
            raise NoiseError(f"{edge}: window {window:.3e} s is not positive")
        spectrum = [(frequency, amplitude ** 2) for frequency, amplitude in spectra[edge]]
        density, floor = white_density(spectrum, (WHITE_LOW, 1 / (2 * window)))
        corner = flicker_corner(spectrum, density, floor)
        ratio = window_variance(spectrum, window) / (density * window / 2)
        results[edge] = EdgeJitter(edge, density, abs(current), window, corner, ratio)
    return results


def stage_jitter(context, code):
    """RMS timing jitter of one edge of each kind, estimated from .noise at the operating point."""
    caps = node_capacitance(context.netlist)
    print(f"ring nodes {caps['slow']:.2f} fF slow, {caps['fast']:.2f} fF fast (mean extracted wiring)",
          flush=True)
    logs = []
    for name, deck in (("stage_noise", noise_deck(context, code, caps)),
                       ("stage_window", window_deck(context, code, caps))):
        run(context, f"{name}_code{code:02d}", deck, [])
        logs.append((context.folder / f"{name}_code{code:02d}" / "run.log").read_text())
    return edge_figures(*logs)


def dac_jitter(context, code):
    """Slow-fall shift from the DAC's VBN noise, in s, with the VBN noise and the delay slope."""
    caps = node_capacitance(context.netlist)
    neighbour = code + 1 if code < 31 else code - 1
    names = [f"dac_{name}_{figure}" for name in ("slow", "neighbour") for figure in ("window", "vbn")]
    run(context, f"dac_window_code{code:02d}", dac_window_deck(context, code, neighbour, caps), [])
    values, _ = read_log((context.folder / f"dac_window_code{code:02d}" / "run.log").read_text(), names)
    run(context, f"dac_noise_code{code:02d}", dac_noise_deck(context, code), [])
    noise, _ = read_log((context.folder / f"dac_noise_code{code:02d}" / "run.log").read_text(),
                        ["dac_noise", "dac_noise_vbn"])
    check_bias(noise["dac_noise_vbn"], values["dac_slow_vbn"])
    step = values["dac_neighbour_vbn"] - values["dac_slow_vbn"]
    if step == 0:
        raise NoiseError(f"codes {code} and {neighbour} give the same VBN")
    slope = (values["dac_neighbour_window"] - values["dac_slow_window"]) / step
    return abs(slope) * noise["dac_noise"], noise["dac_noise"], slope


# five-corner runs for doc/jitter.md

def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", help="folder of a signoff sim lsb run, for example build/noise/lsb_tt")
    parser.add_argument("--corner", required=True)
    parser.add_argument("--vdd", type=float, required=True)
    parser.add_argument("--code", type=int, required=True)
    parser.add_argument("--slow-period", type=float, required=True, help="ns, from the lsb run")
    parser.add_argument("--fast-period", type=float, required=True, help="ns, from the lsb run")
    parser.add_argument("--folder", required=True)
    args = parser.parse_args()

    spec = Path(args.run) / "spec" / "lsb" / args.corner
    context = Context(header=(spec / "header.spice").resolve(), netlist=(spec / "cells.spice").resolve(),
                      folder=Path(args.folder).resolve(), vdd=args.vdd, corner=args.corner)
    try:
        results = stage_jitter(context, args.code)
    except (NoiseError, SimulationError) as error:
        sys.exit(f"jitter estimate failed: {error}")
    for edge in EDGES:
        print(results[edge].describe())

    # 4.9 ns conversion, every edge from the launches to the coincidence
    slow_laps, fast_laps = conversion_laps(args.slow_period, args.fast_period)
    total = conversion_jitter({edge: results[edge].sigma_ps for edge in EDGES}, slow_laps, fast_laps)
    quantization = (args.slow_period - args.fast_period) / STAGES * 1e3 / math.sqrt(12)
    print(f"conversion at {INTERVAL} ns: {slow_laps:.2f} slow and {fast_laps:.2f} fast laps")
    print(f"conversion_jitter_ps = {total:.3f} (estimate from .noise)")
    print(f"with quantization {quantization:.2f} ps: {math.hypot(total, quantization):.2f} ps rms")

    # flicker check: the excess over the white, repeated on every pass of a stage
    excess = {edge: results[edge].sigma_ps * math.sqrt(max(results[edge].window_ratio - 1, 0.0))
              for edge in EDGES}
    coherent = coherent_jitter(excess, slow_laps, fast_laps)
    print(f"low-frequency excess, coherent over the passes: {coherent:.3f} ps, "
          f"{math.hypot(total, coherent):.3f} ps with the white")

    # DAC noise, common to every slow fall of a conversion
    try:
        shift, noise, slope = dac_jitter(context, args.code)
    except (NoiseError, SimulationError) as error:
        sys.exit(f"DAC estimate failed: {error}")
    falls = STAGES * slow_laps
    print(f"VBN noise {noise * 1e6:.1f} uV rms, slow-fall slope {slope * 1e12:.1f} ps/V")
    print(f"dac_edge_ps = {shift * 1e12:.5f}, over {falls:.0f} slow falls {falls * shift * 1e12:.4f} ps")


if __name__ == "__main__":
    main()
