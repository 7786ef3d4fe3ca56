#!/usr/bin/env python3
"""Arbiter grant margin and ring periods on the core"""

import argparse
import json
import os
import sys
import threading
from concurrent.futures import ThreadPoolExecutor
from dataclasses import replace
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
import ring_trim  # noqa: E402
from corners import CORNERS  # noqa: E402
from sawvern.spice import Context, SimulationError, run  # noqa: E402
from sawvern.top import pwl_steps, ring_periods, trim_search  # noqa: E402
from sawvern.waveforms import WaveformError, edges, read_table  # noqa: E402

ROOT = ring_trim.ROOT
PDK = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A"
CELLS = PDK / "libs.ref" / "sky130_fd_sc_hd" / "spice" / "sky130_fd_sc_hd.spice"
SCHEMATIC_CORE = ["circuits/core.spice", "circuits/ring_slow.spice", "circuits/ring_fast.spice",
                  "circuits/tapbuf.spice", "circuits/arbiter.spice"]
FIXTURES = ("circuits/qualifier.spice", "circuits/trim_dac.spice", "circuits/detect.spice", "circuits/laps.spice")
STAGES = 7
LEADS_PS = (2.0, 5.0, 10.0, 20.0)
MARGIN_LIMIT_PS = 200.0
LEAD_TOLERANCE_PS = 0.3
SOURCE_OHMS = 50
RUNS = 3
RESET_NS = 2.0
START_NS = 3.0
# interval of the calibration run: the coincidence then falls about two laps after STOP
CALIBRATION_INTERVAL_NS = 0.3
# STOP to the first fast-node edge, with room
LAUNCH_NS = 1.5
# STOP trails START by this many slow laps, so the slow edges lead by 0.35 of a lap and the lead
# shrinks by one LSB a comparison for the laps that are timed
SLOW_LEAD_LAPS = 1.35
TIMED_LAPS = (2, 6)
# the latch restore is read this far ahead of an input's 50 % crossing, before its edge begins
RESTORE_READ_PS = 150.0
LAP_COUNTS = [f"{name}{bit}" for name in ("ns_r", "ns_f", "nf_r", "nf_f") for bit in range(6)]
LIMIT = threading.Semaphore(RUNS)


class MeasureError(ValueError):
    pass


# waveform reading

def rises(times, values, threshold):
    """Rising crossings of the threshold, linearly interpolated."""
    return np.array([time for time, level in edges(times, values, threshold) if level == 1])


# grant margin

def comparisons(slow, fast, grant, store, after=0.0):
    """Every comparison of slow and fast node k after a time, with its lead, grant and store times.

    slow, fast and grant are the rising crossings of S_k, F_k and FF_k, store those of TF_k+4.
    The lead is positive when the fast edge comes first. The grant is the first FF_k rise after the
    earlier edge and before the next fast edge, and the store the first TF_k+4 rise after the fast edge.
    """
    rows = []
    fast = [t for t in fast if t > after]
    for index, t_fast in enumerate(fast[:-1]):
        nearest = min(slow, key=lambda t: abs(t - t_fast), default=None)
        if nearest is None:
            continue
        window = fast[index + 1] - t_fast
        if abs(nearest - t_fast) > window / 2:
            continue
        first = min(nearest, t_fast)
        granted = [t for t in grant if first < t < fast[index + 1]]
        stored = [t for t in store if t > t_fast]
        if not stored:
            continue
        rows.append({"fast": t_fast, "lead": nearest - t_fast,
                     "grant": granted[0] if granted else None, "store": stored[0]})
    return rows


def margin(row):
    """Store clock minus grant, or None when the fast input was never granted."""
    return None if row["grant"] is None else row["store"] - row["grant"]


def node_comparisons(columns, threshold, after):
    """Comparisons of every position, each row tagged with its position."""
    rows = []
    for k in range(STAGES):
        found = {}
        for key, name in (("slow", f"xcore.s{k}"), ("fast", f"xcore.f{k}"), ("grant", f"ff{k}"),
                          ("store", f"tf{(k + 4) % STAGES}")):
            if name not in columns:
                raise MeasureError(f"no vector {name} in the waveforms")
            found[key] = list(rises(columns["time"], columns[name], threshold))
        for row in comparisons(found["slow"], found["fast"], found["grant"], found["store"], after):
            rows.append(dict(row, position=k))
    return sorted(rows, key=lambda row: row["fast"])


def first_fast_lead(rows, skip=STAGES):
    """The first comparison, past the first lap, with the fast edge ahead or level."""
    for row in rows[skip:]:
        if row["lead"] >= 0:
            return row
    raise MeasureError("no comparison with the fast edge ahead")


def nearest_lead(rows, target):
    if not rows:
        raise MeasureError("no comparisons")
    return min(rows, key=lambda row: abs(row["lead"] - target))


def worst(values):
    """Smallest margin, a missing grant counting as the worst of all."""
    if not values:
        raise MeasureError("no margins")
    return min(values, key=lambda value: -np.inf if value is None else value)


# ring periods

def lap_periods(edges, start, count):
    """Periods of `count` laps from the rising edge numbered `start` (counting from 1)."""
    if len(edges) < start + count:
        raise MeasureError(f"{len(edges)} rising edges, {start + count} needed")
    chosen = np.asarray(edges[start - 1:start + count])
    return list(np.diff(chosen))


def restore_level(times, slow, fast, latch_a, latch_b, before=RESTORE_READ_PS * 1e-12):
    """Lowest latch level just ahead of each comparison whose edges lie within a quarter lap.

    Both latch nodes must be high then. None when no comparison has both edges.
    """
    if len(slow) < 2:
        raise MeasureError("under two slow edges to read the latch restore at")
    quarter = (slow[1] - slow[0]) / 4
    levels = []
    for t_slow in slow:
        nearby = [t for t in fast if abs(t - t_slow) < quarter]
        if not nearby:
            continue
        first = min([t_slow] + nearby) - before
        levels.append(min(np.interp(first, times, latch_a), np.interp(first, times, latch_b)))
    return float(min(levels)) if levels else None


def spread(periods_by_state):
    """Largest difference between the mean periods of the states, and the pair that gives it."""
    means = {state: float(np.mean(values)) for state, values in periods_by_state.items() if values}
    if len(means) < 2:
        raise MeasureError("fewer than two states to compare")
    high = max(means, key=means.get)
    low = min(means, key=means.get)
    return means[high] - means[low], high, low


# decks

class Bench:
    """Model header, core netlist and run folder of one corner."""

    def __init__(self, corner, netlist, folder):
        if corner not in CORNERS:
            raise MeasureError(f"unknown corner {corner}")
        self.corner = corner
        self.folder = folder.resolve() / corner
        self.folder.mkdir(parents=True, exist_ok=True)
        process, vdd, temp, _ = CORNERS[corner]
        self.vdd = vdd
        models = ring_trim.model_file(corner, self.folder)
        header = self.folder / "header.spice"
        header.write_text(f".include {models}\n.temp {temp}\n.include {CELLS}\n")
        if netlist == "schematic":
            core = self.folder / "core_schematic.spice"
            core.write_text("".join(f".include {ROOT / name}\n" for name in SCHEMATIC_CORE))
        else:
            core = Path(netlist).resolve()
            if not core.exists():
                raise MeasureError(f"{core}: no core netlist")
        self.context = Context(header=header, netlist=core, folder=self.folder, vdd=vdd, corner=corner,
                               fixtures=("circuits/qualifier.spice", "circuits/trim_dac.spice"))

    def trim(self, given):
        """TRIM code and ring periods: the given code, or a trim search."""
        with LIMIT:
            if given is None:
                code, calibration = trim_search(self.context)
            else:
                code, calibration = given, ring_periods(self.context, given)
        if calibration is None:
            raise MeasureError(f"{self.corner}: slow ring under five laps at code {code}")
        print(f"{self.corner}: TRIM {code}, T_S {calibration.slow_period * 1e3:.1f} ps, "
              f"LSB {calibration.lsb * 1e3:.2f} ps", flush=True)
        return code, calibration

    def deck(self, title, code, start=None, stop=None, free=False, stop_time=20.0, saved=()):
        vdd = self.vdd
        lines = [f"* {title}", ".option klu", f".include {self.context.header}", f".include {self.context.netlist}"]
        lines += [f".include {ROOT / name}" for name in FIXTURES]
        lines.append(f"vsupply vdd 0 {vdd}")

        # drive the inputs through 50 ohm
        drives = {"START": pwl_steps([start] if start else [], vdd),
                  "STOP": pwl_steps([stop] if stop else [], vdd),
                  "FREE": pwl_steps([START_NS] if free else [], vdd),
                  "ARM": pwl_steps([RESET_NS], vdd), "CLR_N": pwl_steps([RESET_NS], vdd)}
        for bit in range(5):
            drives[f"TRIM{bit}"] = f"0 {vdd if (code >> bit) & 1 else 0.0}"
        for name, pwl in drives.items():
            lines.append(f"v{name.lower()} {name.lower()}_source 0 pwl({pwl})")
            lines.append(f"r{name.lower()} {name.lower()}_source {name.lower()} {SOURCE_OHMS}")

        # blocks around the core, each loaded by its next stage
        taps = " ".join([f"ts{k}" for k in range(STAGES)] + [f"tf{k}" for k in range(STAGES)])
        grants = " ".join(f"ff{k}" for k in range(STAGES))
        lines.append("xqualifier start stop arm free launch_s launch_f vdd 0 qualifier")
        lines.append("xdac trim0 trim1 trim2 trim3 trim4 vbn vdd 0 trim_dac")
        lines.append(f"xcore launch_s launch_f vbn cs0 cf0 {taps} {grants} vdd 0 core")
        lines.append(f"xdetect {taps} {grants} arm clr_n fire pos0 pos1 pos2 qarm closed vdd 0 detect")
        lines.append(f"xlaps cs0 cf0 fire clr_n closed {' '.join(LAP_COUNTS)} vdd 0 laps")
        for name in LAP_COUNTS + ["pos0", "pos1", "pos2", "qarm"]:
            lines.append(f"xload_{name} {name} 0 0 vdd vdd {name}_load sky130_fd_sc_hd__inv_1")

        vectors = " ".join(f"v({name})" for name in saved)
        lines.append(f".save {vectors}")
        lines += [".control", "set num_threads=1", f"tran 10p {stop_time}n",
                  "set wr_singlescale", "set wr_vecnames", f"wrdata waves.txt {vectors}", ".endc", ".end", ""]
        return "\n".join(lines)

    def run(self, name, deck):
        """Run a deck in its own folder and return its waveforms."""
        folder = self.folder / name
        folder.mkdir(parents=True, exist_ok=True)
        waves = folder / "waves.txt"
        if waves.exists():
            waves.unlink()
        with LIMIT:
            run(replace(self.context, folder=self.folder), name, deck, [])
        return read_columns(waves)


def read_columns(path):
    """wrdata with one time scale, keyed by vector names without v()."""
    path = Path(path)
    if not path.exists():
        raise MeasureError(f"{path}: no waveform file")
    try:
        table = read_table(path)
    except (WaveformError, ValueError) as error:
        raise MeasureError(f"{path}: {error}") from None
    return {name.lower().removeprefix("v(").removesuffix(")"): column for name, column in table.items()}


MARGIN_VECTORS = ([f"xcore.s{k}" for k in range(STAGES)] + [f"xcore.f{k}" for k in range(STAGES)]
                  + [f"ff{k}" for k in range(STAGES)] + [f"tf{k}" for k in range(STAGES)])


def margin_corner(bench, code, calibration, leads):
    """Grant margins at the wanted leads, each set by moving STOP against a calibration run."""
    threshold = bench.vdd / 2
    comparisons_to_lead = CALIBRATION_INTERVAL_NS / calibration.lsb
    stop_time = (START_NS + CALIBRATION_INTERVAL_NS + LAUNCH_NS
                 + (comparisons_to_lead + 12) / STAGES * calibration.slow_period)

    def convert(name, interval):
        deck = bench.deck(f"arbiter grant margin, {name}", code, start=START_NS, stop=START_NS + interval,
                          stop_time=stop_time, saved=MARGIN_VECTORS)
        columns = bench.run(name, deck)
        return node_comparisons(columns, threshold, (START_NS + interval) * 1e-9)

    rows = convert("margin_calibration", CALIBRATION_INTERVAL_NS)
    reference = first_fast_lead(rows)

    def at_lead(target):
        interval = CALIBRATION_INTERVAL_NS
        row = reference
        for attempt in range(3):
            interval -= (target * 1e-12 - row["lead"]) * 1e9
            found = convert(f"margin_lead{target:g}_{attempt}", interval)
            near = [r for r in found if r["position"] == reference["position"]]
            row = nearest_lead(near, target * 1e-12)
            if abs(row["lead"] * 1e12 - target) <= LEAD_TOLERANCE_PS:
                break
        value = margin(row)
        shown = "no grant" if value is None else f"{value * 1e12:.1f} ps"
        print(f"{bench.corner}: lead {row['lead'] * 1e12:.2f} ps at position {row['position']}, margin {shown}",
              flush=True)
        return {"target_ps": target, "lead_ps": row["lead"] * 1e12, "position": row["position"],
                "margin_ps": None if value is None else value * 1e12}

    with ThreadPoolExecutor(max_workers=len(leads)) as pool:
        return list(pool.map(at_lead, leads))


PERIOD_VECTORS = ["xcore.s0", "xcore.f0", "xcore.xarb0_la", "xcore.xarb0_lb"]


def period_corner(bench, code, slow_period_ns):
    """Lap periods of both rings with the fast edges leading, the slow edges leading and the slow ring alone."""
    threshold = bench.vdd / 2
    first, last = TIMED_LAPS
    count = last - first
    stop_time = START_NS + (last + 3) * slow_period_ns
    states = {
        "together": dict(free=True),
        "slow_leads": dict(start=START_NS, stop=START_NS + SLOW_LEAD_LAPS * slow_period_ns),
        "slow_alone": dict(start=START_NS),
    }
    def simulate(state):
        drive = states[state]
        deck = bench.deck(f"ring periods, {state}", code, stop_time=stop_time + SLOW_LEAD_LAPS * slow_period_ns,
                          saved=PERIOD_VECTORS, **drive)
        return bench.run(f"period_{state}", deck)

    with ThreadPoolExecutor(max_workers=len(states)) as pool:
        waves = dict(zip(states, pool.map(simulate, states)))

    periods = {"slow": {}, "fast": {}}
    restore = {}
    for state, drive in states.items():
        columns = waves[state]
        launch = drive.get("stop", START_NS) * 1e-9
        slow = [t for t in rises(columns["time"], columns["xcore.s0"], threshold) if t > launch]
        fast = [t for t in rises(columns["time"], columns["xcore.f0"], threshold) if t > launch]
        restore[state] = restore_level(columns["time"], slow[1:], fast[1:], columns["xcore.xarb0_la"],
                                       columns["xcore.xarb0_lb"])
        if restore[state] is not None:
            print(f"{bench.corner}: {state} latch restored to {restore[state]:.3f} V ahead of the next comparison",
                  flush=True)
        for ring, name in (("slow", "xcore.s0"), ("fast", "xcore.f0")):
            edges = [t for t in rises(columns["time"], columns[name], threshold) if t > launch]
            if ring == "fast" and state == "slow_alone":
                if edges:
                    raise MeasureError(f"{bench.corner}: the fast ring ran with STOP low")
                continue
            laps = lap_periods(edges, first, count)
            periods[ring][state] = [value * 1e12 for value in laps]
            print(f"{bench.corner}: {state} T_{ring[0].upper()} {np.mean(laps) * 1e12:.2f} ps "
                  f"(laps {min(laps) * 1e12:.2f} to {max(laps) * 1e12:.2f})", flush=True)
    return periods, restore


# main

def parse_codes(pairs):
    codes = {}
    for pair in pairs:
        corner, _, value = pair.partition("=")
        if not value.isdigit():
            raise MeasureError(f"--code wants CORNER=N, got {pair!r}")
        codes[corner] = int(value)
    return codes


def corner_job(task, corner, args, codes):
    bench = Bench(corner, args.netlist, Path(args.out))
    code, calibration = bench.trim(codes.get(corner))
    result = {"code": code, "slow_period_ps": calibration.slow_period * 1e3,
              "fast_period_ps": calibration.fast_period * 1e3}
    if task == "margin":
        result["margins"] = margin_corner(bench, code, calibration, args.leads)
    else:
        result["periods"], result["restore_v"] = period_corner(bench, code, calibration.slow_period)
    return result


def report_margins(results):
    print("| corner | TRIM | " + " | ".join(f"lead {lead:g} ps" for lead in LEADS_PS) + " |")
    print("|---|---|" + "---|" * len(LEADS_PS))
    failed = False
    for corner, result in results.items():
        cells = []
        for row in result["margins"]:
            if row["margin_ps"] is None:
                cells.append(f"no grant ({row['lead_ps']:.2f})")
                failed = True
                continue
            cells.append(f"{row['margin_ps']:.1f} ({row['lead_ps']:.2f})")
            if row["target_ps"] <= 2.0 and row["margin_ps"] < MARGIN_LIMIT_PS:
                failed = True
        print(f"| {corner} | {result['code']} | " + " | ".join(cells) + " |")
    values = [row["margin_ps"] for result in results.values() for row in result["margins"] if row["target_ps"] <= 2]
    lowest = worst(values)
    print(f"grant_margin_worst_ps = {'none' if lowest is None else f'{lowest:.1f}'}")
    return failed


def report_periods(results):
    failed = False
    print("| corner | ring | together | slow_leads | slow_alone | spread |")
    print("|---|---|---|---|---|---|")
    for corner, result in results.items():
        for ring, states in result["periods"].items():
            change, high, low = spread(states)
            cells = [f"{np.mean(states[state]):.2f}" if state in states else "" for state in
                     ("together", "slow_leads", "slow_alone")]
            print(f"| {corner} | T_{ring[0].upper()} | " + " | ".join(cells) + f" | {change:.2f} |")
            print(f"period_spread_{corner}_{ring}_ps = {change:.2f}")
    return failed


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("task", choices=("margin", "period"))
    parser.add_argument("--corners", nargs="+", default=["tt"])
    parser.add_argument("--netlist", default=str(ROOT / "build" / "extracted" / "core.spice"),
                        help="extracted core netlist, or 'schematic'")
    parser.add_argument("--code", action="append", default=[], help="CORNER=N skips the trim search there")
    parser.add_argument("--leads", type=float, nargs="+", default=list(LEADS_PS))
    parser.add_argument("--out", default=str(ROOT / "build" / "arbiter_core"))
    args = parser.parse_args()
    codes = parse_codes(args.code)

    with ThreadPoolExecutor(max_workers=len(args.corners)) as pool:
        jobs = {corner: pool.submit(corner_job, args.task, corner, args, codes) for corner in args.corners}
        results = {}
        for corner, job in jobs.items():
            results[corner] = job.result()

    Path(args.out).mkdir(parents=True, exist_ok=True)
    (Path(args.out) / f"{args.task}.json").write_text(json.dumps(results, indent=1))
    failed = report_margins(results) if args.task == "margin" else report_periods(results)
    return 1 if failed else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (MeasureError, SimulationError) as error:
        print(f"arbiter_core: {error}", file=sys.stderr)
        sys.exit(2)
