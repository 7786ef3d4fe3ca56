"""Stage jitter estimate tests"""

import math
from pathlib import Path

import pytest

from model.noise import (EDGES, NoiseError, coherent_jitter, conversion_jitter, conversion_laps, edge_figures,
                         edge_sigma, flicker_corner, node_capacitance, read_log, thermal_density, white_density,
                         window_variance)
from sawvern.decoder import DecodeError

CASES = Path(__file__).parent / "cases"
NOISE_LOG = (CASES / "stage_noise_tt.log").read_text()
WINDOW_LOG = (CASES / "stage_window_tt.log").read_text()


def grid(density, per_decade=10, start=0, stop=11):
    """Spectrum on a log grid from 10^start to 10^stop Hz, density a function of frequency."""
    frequencies = [10 ** (k / per_decade) for k in range(start * per_decade, stop * per_decade + 1)]
    return [(frequency, density(frequency)) for frequency in frequencies]


def replace_line(text, start, new):
    lines = text.splitlines()
    index = next(i for i, line in enumerate(lines) if line.startswith(start))
    lines[index] = new
    return "\n".join(lines)


# arithmetic

def test_resistor_noise_gives_known_edge_shift():
    # 10 kohm at 300 K, 100 uA for 100 ps: sqrt(1.6568e-24 * 50e-12) / 100e-6 = 91.02 fs
    density = thermal_density(10e3, 300.0)
    assert density == pytest.approx(1.6568e-24, rel=1e-3)
    assert edge_sigma(density, 100e-6, 100e-12) * 1e12 == pytest.approx(0.09102, rel=0.01)


def test_thermal_density_matches_ngspice():
    # inoise of a 1 kohm resistor at 27 C from ngspice-45: 4.07137e-12 A/rtHz
    assert thermal_density(1e3, 300.15) == pytest.approx(4.07137e-12 ** 2, rel=1e-4)


def test_edge_sigma_scales():
    base = edge_sigma(1e-23, 200e-6, 100e-12)
    assert edge_sigma(1e-23, 400e-6, 100e-12) == pytest.approx(base / 2)
    assert edge_sigma(4e-23, 200e-6, 100e-12) == pytest.approx(base * 2)
    assert edge_sigma(1e-23, 200e-6, 400e-12) == pytest.approx(base * 2)


@pytest.mark.parametrize("density, current, window", [
    (0.0, 1e-4, 1e-10), (1e-23, -1e-4, 1e-10), (1e-23, 1e-4, 0.0), (float("nan"), 1e-4, 1e-10)])
def test_edge_sigma_rejects_bad_inputs(density, current, window):
    with pytest.raises(NoiseError):
        edge_sigma(density, current, window)


@pytest.mark.parametrize("window", [60e-12, 100e-12, 150e-12, 250e-12])
def test_white_spectrum_window_variance(window):
    spectrum = grid(lambda frequency: 2e-23)
    assert window_variance(spectrum, window) == pytest.approx(2e-23 * window / 2, rel=0.01)


def test_window_variance_adds_flicker():
    white = grid(lambda frequency: 1e-23)
    flicker = grid(lambda frequency: 1e-23 * (1 + 100e6 / frequency))
    assert window_variance(flicker, 100e-12) > 1.1 * window_variance(white, 100e-12)


@pytest.mark.parametrize("corner", [2e6, 120e6])
def test_flicker_corner_of_known_spectrum(corner):
    spectrum = grid(lambda frequency: 1e-23 * (1 + corner / frequency))
    assert flicker_corner(spectrum, 1e-23, 3e9) == pytest.approx(corner, rel=0.05)


def test_flat_spectrum_has_no_flicker_corner():
    with pytest.raises(NoiseError):
        flicker_corner(grid(lambda frequency: 1e-23), 1e-23, 3e9)


def test_white_floor_either_slope():
    falling = [(1e8, 3.0), (1e9, 2.0), (3e9, 1.0), (1e10, 0.5)]
    rising = [(1e8, 1.0), (1e9, 2.0), (3e9, 3.0), (1e10, 0.5)]
    assert white_density(falling, (1e8, 5e9)) == (1.0, 3e9)
    assert white_density(rising, (1e8, 5e9)) == (1.0, 1e8)


def test_white_floor_needs_points_in_band():
    with pytest.raises(NoiseError):
        white_density([(1e6, 1.0), (1e11, 1.0)], (1e8, 5e9))


def test_conversion_laps_of_ideal_rings():
    # residue 0.9 ns, LSB 21 ps: 43 comparisons and one more, 44 * 1.853 / 7 = 11.6474 ns of fast ring
    slow, fast = conversion_laps(2.0, 1.853, 4.9)
    assert slow == pytest.approx((4.9 + 11.6474) / 2.0, rel=1e-4)
    assert fast == pytest.approx(11.6474 / 1.853, rel=1e-4)


def test_conversion_laps_reject_swapped_periods():
    with pytest.raises(DecodeError):
        conversion_laps(1.853, 2.0, 4.9)


def test_conversion_jitter_weights_each_ring():
    jitter = {"slow_rise": 0.2, "slow_fall": 0.2, "fast_rise": 0.1, "fast_fall": 0.1}
    assert conversion_jitter(jitter, 3, 1) == pytest.approx(math.sqrt(7 * (3 * 0.08 + 0.02)))
    assert conversion_jitter(jitter, 1, 3) == pytest.approx(math.sqrt(7 * (0.08 + 3 * 0.02)))


def test_coherent_jitter_grows_with_the_laps():
    jitter = dict.fromkeys(EDGES, 0.1)
    assert coherent_jitter(jitter, 2, 1) == pytest.approx(math.sqrt(7 * (4 * 0.02 + 0.02)))
    assert coherent_jitter(jitter, 4, 2) == pytest.approx(2 * coherent_jitter(jitter, 2, 1))


# extracted wiring

def test_node_capacitance_means():
    caps = node_capacitance(CASES / "core_extracted_small.spice")
    assert caps["slow"] == pytest.approx(13.1)
    assert caps["fast"] == pytest.approx(9.1)
    assert caps["slow_tap"] == pytest.approx(8.0)
    assert caps["fast_tap"] == pytest.approx(6.0)


def test_schematic_core_fails():
    with pytest.raises(NoiseError, match="schematic"):
        node_capacitance(CASES / "core_schematic.spice")


def test_missing_ring_node_fails(tmp_path):
    text = (CASES / "core_extracted_small.spice").read_text()
    path = tmp_path / "core.spice"
    path.write_text("\n".join(line for line in text.splitlines() if " f6 " not in line))
    with pytest.raises(NoiseError, match="f6"):
        node_capacitance(path)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(NoiseError):
        node_capacitance(tmp_path / "none.spice")


def test_netlist_without_core_fails(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(".subckt other A VSS\nC1 s0 VSS 1f\n.ends other\n")
    with pytest.raises(NoiseError, match="no subcircuit core"):
        node_capacitance(path)


def test_garbled_capacitor_fails(tmp_path):
    text = (CASES / "core_extracted_small.spice").read_text()
    path = tmp_path / "core.spice"
    path.write_text(text.replace("Cw4 s1 VSS 11f", "Cw4 s1 VSS 11q"))
    with pytest.raises(NoiseError, match="11q"):
        node_capacitance(path)


# log reader, on the logs of the tt run

def test_real_logs_give_the_run_figures():
    results = edge_figures(NOISE_LOG, WINDOW_LOG)
    expected = {"slow_rise": (0.1017, 265.5, 147.3), "slow_fall": (0.0667, 384.4, 111.9),
                "fast_rise": (0.0976, 265.5, 137.2), "fast_fall": (0.0615, 444.9, 102.6)}
    for edge, (sigma, current, window) in expected.items():
        assert results[edge].sigma_ps == pytest.approx(sigma, rel=0.01)
        assert results[edge].current * 1e6 == pytest.approx(current, rel=0.001)
        assert results[edge].window * 1e12 == pytest.approx(window, rel=0.001)
    assert results["slow_fall"].flicker_corner > 10 * results["slow_rise"].flicker_corner


def test_reader_reads_spectra():
    values, spectra = read_log(NOISE_LOG, ["slow_rise_current"], ["fast_fall"])
    assert values["slow_rise_current"] == pytest.approx(2.65504e-4)
    assert len(spectra["fast_fall"]) == 111
    assert spectra["fast_fall"][0][0] == pytest.approx(1.0)
    assert spectra["fast_fall"][-1][0] == pytest.approx(1e11)


@pytest.mark.parametrize("start, new", [
    ("slow_fall_current", "slow_fall_current = -0.000384.439"),
    ("slow_fall_current", "slow_fall_current = nan"),
    ("slow_fall_current", "slow_fall_current = "),
    ("slow_rise_density", "slow_rise_density = 4.1E-10 3.3E-10 x"),
])
def test_garbled_noise_line_fails(start, new):
    with pytest.raises(NoiseError, match="garbled"):
        edge_figures(replace_line(NOISE_LOG, start, new), WINDOW_LOG)


@pytest.mark.parametrize("start", ["fast_rise_current", "fast_fall_frequency", "noise_vbn"])
def test_missing_noise_line_fails(start):
    text = "\n".join(line for line in NOISE_LOG.splitlines() if not line.startswith(start))
    with pytest.raises(NoiseError, match="not in the log"):
        edge_figures(text, WINDOW_LOG)


def test_missing_window_fails():
    # a failed measure leaves the echo without a value
    with pytest.raises(NoiseError):
        edge_figures(NOISE_LOG, replace_line(WINDOW_LOG, "slow_fall_window", "slow_fall_window = "))


def test_repeated_line_fails():
    with pytest.raises(NoiseError, match="repeats"):
        edge_figures(NOISE_LOG + "\nfast_fall_current = -0.0004\n", WINDOW_LOG)


def test_short_spectrum_fails():
    line = next(line for line in NOISE_LOG.splitlines() if line.startswith("slow_fall_density"))
    short = " ".join(line.split()[:-20])
    with pytest.raises(NoiseError, match="frequencies against"):
        edge_figures(replace_line(NOISE_LOG, "slow_fall_density", short), WINDOW_LOG)


def test_swapped_edges_fail():
    text = replace_line(NOISE_LOG, "slow_rise_current", "slow_rise_current = -0.000384439")
    text = replace_line(text, "slow_fall_current", "slow_fall_current = 0.000265504")
    with pytest.raises(NoiseError, match="wrong sign"):
        edge_figures(text, WINDOW_LOG)


def test_false_operating_point_fails():
    with pytest.raises(NoiseError, match="VBN"):
        edge_figures(replace_line(NOISE_LOG, "noise_vbn", "noise_vbn = 1.2375"), WINDOW_LOG)
