#!/usr/bin/env python3
"""Launch offset t_0 from straight-line fits to the ring-node edges"""

import argparse
import json
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from ring_trim import LIBRARY, section

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "blocks" / "launch_offset.sp"
RUN_DIR = ROOT / "build" / "launch_offset"

# name: process, supply, temperature, resistor and capacitor corner, TRIM code
# The codes give the LSB nearest 20 ps in the trim sweep of the rings. The crossed corners
# have no sweep and take the tt code.
CORNERS = {
    "tt": ("tt", 1.80, 27, "nom", 12),
    "ss_cold": ("ss", 1.71, -40, "high", 6),
    "ss_hot": ("ss", 1.71, 85, "high", 5),
    "ff_cold": ("ff", 1.89, -40, "low", 20),
    "ff_hot": ("ff", 1.89, 85, "low", 19),
    "sf": ("sf", 1.80, 27, "nom", 12),
    "fs": ("fs", 1.80, 27, "nom", 12),
}
LIMIT_PS = 6.0
# a wrong edge count shows up as a whole stage delay or more
RESIDUAL_LIMIT_PS = 10.0
STAGES = 7
# transition number of the first rising edge of node k after launch (node 0 falls first)
FIRST_RISE = {k: k + 1 if (k + 1) % 2 == 0 else k + 1 + STAGES for k in range(STAGES)}


class MeasureError(ValueError):
    pass


def fields(line):
    return dict(re.findall(r"(\w+)=(\S+)", line))


def fit_line(points):
    """Least-squares intercept and slope of (x, t) points."""
    if len(points) < 3:
        raise MeasureError(f"{len(points)} edges are too few for a fit")
    n = len(points)
    mean_x = sum(x for x, _ in points) / n
    mean_t = sum(t for _, t in points) / n
    spread = sum((x - mean_x) ** 2 for x, _ in points)
    if spread == 0:
        raise MeasureError("all edges share one transition number")
    slope = sum((x - mean_x) * (t - mean_t) for x, t in points) / spread
    return mean_t - slope * mean_x, slope


def ring_launch(edges):
    """Launch time and stage delay of one ring from {(node, rise): time}, times in s.

    Rise r of node k is transition FIRST_RISE[k] + 2 * STAGES * (r - 1) after launch, and the
    intercept at transition 0 is the launch time the steady ring extrapolates to.
    """
    points = []
    for (node, rise), time in edges.items():
        if not 0 <= node < STAGES or rise < 1:
            raise MeasureError(f"edge of node {node}, rise {rise} does not exist")
        points.append((FIRST_RISE[node] + 2 * STAGES * (rise - 1), time))
    points.sort()
    for (x0, t0), (x1, t1) in zip(points, points[1:]):
        if t1 <= t0:
            raise MeasureError(f"transition {x1} does not come after transition {x0}")
    launch, stage = fit_line(points)
    residual = max(abs(t - launch - stage * x) for x, t in points)
    return launch, stage, residual


def parse(log):
    """Per interval: pin times and both rings' edges, every measure checked."""
    runs = {}
    for line in log.splitlines():
        if line.startswith("PINS "):
            p = fields(line)
            interval = float(p["interval"])
            if float(p["ts"]) < 0 or float(p["tp"]) < 0:
                raise MeasureError(f"interval {interval:g}: pin crossing not found")
            runs[interval] = {"ts": float(p["ts"]), "tp": float(p["tp"]), "s": {}, "f": {}}
        elif line.startswith("EDGE "):
            p = fields(line)
            interval = float(p["interval"])
            if interval not in runs:
                raise MeasureError(f"edge before the pins of interval {interval:g}")
            time = float(p["t"])
            if time < 0:
                raise MeasureError(f"interval {interval:g}: rise {p['rise']} of {p['node']} not found")
            ring, node = p["node"][0], int(p["node"][1:])
            runs[interval][ring][(node, int(float(p["rise"])))] = time
    if not runs:
        raise MeasureError("no intervals in the log")
    return runs


def offsets(runs):
    """t_0 and ring figures for each interval, in ps."""
    rows = []
    for interval, run in sorted(runs.items()):
        slow_launch, slow_stage, slow_residual = ring_launch(run["s"])
        fast_launch, fast_stage, fast_residual = ring_launch(run["f"])
        residual = max(slow_residual, fast_residual) * 1e12
        if residual > RESIDUAL_LIMIT_PS:
            raise MeasureError(f"interval {interval:g}: edge {residual:.1f} ps off its line")
        slow_delay = slow_launch - run["ts"]
        fast_delay = fast_launch - run["tp"]
        rows.append({
            "interval_ns": interval * 1e9,
            "slow_launch_ps": slow_delay * 1e12,
            "fast_launch_ps": fast_delay * 1e12,
            "t0_ps": (fast_delay - slow_delay) * 1e12,
            "lsb_ps": 2 * (slow_stage - fast_stage) * 1e12,
            "residual_ps": residual,
        })
    return rows


def corner_deck(corner, folder, deck, circuits):
    process, supply, temp, passive, code = CORNERS[corner]
    models = "\n".join(section(LIBRARY, process))
    if passive != "nom":
        models = models.replace("res_nom", f"res_{passive}").replace("cap_nom", f"cap_{passive}")
        models = models.replace("res_typical__cap_typical", f"res_{passive}__cap_{passive}")
    model_file = folder / f"models_{corner}.spice"
    model_file.write_text(models + "\n")
    bits = " ".join(f"trim{bit}={(code >> bit) & 1}" for bit in range(5))
    # three slow laps after a 4.9 ns interval need about 7 ns at ss and 5 ns elsewhere
    window = 7e-9 if process == "ss" else 5e-9
    text = deck.read_text()
    replacements = [
        (r"^\.lib .*$", f".include {model_file}"),
        (r"^\.temp .*$", f".temp {temp}"),
        (r"^\.param vsupply=.*$", f".param vsupply={supply}"),
        (r"^\.param trim0=.*$", f".param {bits}"),
        (r"^\.csparam window=.*$", f".csparam window={window}"),
    ]
    for pattern, line in replacements:
        text, count = re.subn(pattern, line, text, count=1, flags=re.M)
        if count != 1:
            raise SystemExit(f"{deck}: line {pattern} not found")
    text = text.replace("../../circuits/", f"{circuits}/")
    path = folder / f"launch_offset_{corner}.sp"
    path.write_text(text)
    return path


def measure(corner, folder, deck, circuits):
    path = corner_deck(corner, folder, deck, circuits)
    print(f"{corner}: running {path.name}", flush=True)
    result = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / f"launch_offset_{corner}.log").write_text(log)
    if result.returncode != 0:
        raise SystemExit(f"{corner}: ngspice exited {result.returncode}")
    print(f"{corner}: done", flush=True)
    return offsets(parse(log))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corners", nargs="+", default=list(CORNERS), choices=list(CORNERS))
    parser.add_argument("--jobs", type=int, default=2, choices=(1, 2))
    parser.add_argument("--run", default=str(RUN_DIR))
    parser.add_argument("--deck", default=str(DECK))
    parser.add_argument("--circuits", default=str(ROOT / "circuits"))
    options = parser.parse_args()
    folder = Path(options.run).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    deck, circuits = Path(options.deck).resolve(), Path(options.circuits).resolve()

    with ThreadPoolExecutor(options.jobs) as pool:
        jobs = {corner: pool.submit(measure, corner, folder, deck, circuits) for corner in options.corners}
        results = {}
        for corner, job in jobs.items():
            try:
                results[corner] = job.result()
            except MeasureError as error:
                print(f"{corner}: MEASURE FAILED: {error}", flush=True)
                results[corner] = None

    # print one table for every corner
    failed = False
    print(f"\nlaunch offset, schematic, {deck.name}")
    print("corner   code  interval/ns  slow launch/ps  fast launch/ps  t_0/ps  LSB/ps  residual/ps")
    for corner, rows in results.items():
        if rows is None:
            failed = True
            continue
        for row in rows:
            print(f"{corner:8} {CORNERS[corner][4]:4d}  {row['interval_ns']:11.1f}  {row['slow_launch_ps']:14.2f}  "
                  f"{row['fast_launch_ps']:14.2f}  {row['t0_ps']:6.2f}  {row['lsb_ps']:6.2f}  {row['residual_ps']:11.2f}")
            failed |= abs(row["t0_ps"]) > LIMIT_PS
    worst = max((abs(row["t0_ps"]) for rows in results.values() if rows for row in rows), default=float("nan"))
    print(f"{'NOT MET' if failed else 'met'}: |t_0| within {LIMIT_PS} ps at every corner run (worst {worst:.2f} ps)")
    (folder / "launch_offset.json").write_text(json.dumps(results, indent=1))
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
