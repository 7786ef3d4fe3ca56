#!/usr/bin/env python3
"""Trim sweep of both rings at each corner"""

import argparse
import os
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches/blocks/ring_trim.sp"
LIBRARY = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/combined/sky130.lib.spice")

# name: process, VDD, temperature, resistor and capacitor corner
CORNERS = {
    "tt": ("tt", 1.80, 27, "nom"),
    "ss_cold": ("ss", 1.71, -40, "high"),
    "ss_hot": ("ss", 1.71, 85, "high"),
    "ff_cold": ("ff", 1.89, -40, "low"),
    "ff_hot": ("ff", 1.89, 85, "low"),
}
BAND = (16.0, 24.0)


def section(path, name):
    """Cards of one library section, with whole paths and nested sections written out."""
    text = path.read_text()
    body = re.search(rf"^\.lib {name}[ \t]*$(.*?)^\.endl", text, re.S | re.M)
    if not body:
        sys.exit(f"no section {name} in {path}")
    for line in body[1].split("\n"):
        words = [word.strip("\"'") for word in line.split()]
        if line.startswith(".lib "):
            yield from section(path.parent / words[1], words[2])
        elif line.startswith(".include "):
            yield f".include {path.parent / words[1]}"
        elif line.startswith("."):
            yield line


def corner_deck(corner, folder):
    process, vdd, temp, passive = CORNERS[corner]

    # swap the passive corner into the transistor section
    models = "\n".join(section(LIBRARY, process))
    if passive != "nom":
        models = models.replace("res_nom", f"res_{passive}").replace("cap_nom", f"cap_{passive}")
        models = models.replace("res_typical__cap_typical", f"res_{passive}__cap_{passive}")
    model_file = folder / f"models_{corner}.spice"
    model_file.write_text(models + "\n")

    # point the deck at this corner
    text = DECK.read_text()
    text = re.sub(r"^\.lib .*$", f".include {model_file}", text, count=1, flags=re.M)
    text = re.sub(r"^\.temp .*$", f".temp {temp}", text, count=1, flags=re.M)
    text = re.sub(r"^\.param vdd=.*$", f".param vdd={vdd}", text, count=1, flags=re.M)
    text = text.replace("../../circuits/", f"{ROOT}/circuits/")
    deck = folder / f"ring_trim_{corner}.sp"
    deck.write_text(text)
    return deck


def sweep(corner, folder):
    deck = corner_deck(corner, folder)
    print(f"{corner}: running {deck.name}", flush=True)
    result = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=folder)
    (folder / f"ring_trim_{corner}.log").write_text(result.stdout + result.stderr)
    rows = []
    for line in result.stdout.splitlines():
        if line.startswith("RESULT"):
            words = line.split()[1:]
            values = [float(word) if word != "failed" else float("nan") for word in words[1:]]
            rows.append((int(words[0]), *values))
    if len(rows) != 32:
        sys.exit(f"{corner}: expected 32 codes, read {len(rows)} (see ring_trim_{corner}.log)")
    print(f"{corner}: done", flush=True)
    return rows


def summary(rows):
    """Codes whose LSB lies in the band, and the largest LSB step between codes inside it."""
    lsb = [row[4] for row in rows]
    low = [code for code, value in enumerate(lsb) if value <= BAND[0]]
    high = [code for code, value in enumerate(lsb) if value >= BAND[1]]
    inside = [code for code, value in enumerate(lsb) if BAND[0] <= value <= BAND[1]]
    steps = [lsb[code + 1] - lsb[code] for code in range(31)
             if lsb[code] < BAND[1] and lsb[code + 1] > BAND[0]]
    monotonic = all(lsb[code + 1] > lsb[code] for code in range(31) if lsb[code] == lsb[code] and lsb[code + 1] == lsb[code + 1])
    return {"span_low": bool(low), "span_high": bool(high),
            "inside": (min(inside), max(inside)) if inside else None,
            "max_step": max(steps) if steps else float("nan"), "monotonic": monotonic}


def main():
    parser = argparse.ArgumentParser(description="Sweep the trim code of both rings at each corner.")
    parser.add_argument("corners", nargs="*", default=list(CORNERS))
    parser.add_argument("--run", default=str(ROOT / "build/ring_trim"))
    parser.add_argument("--jobs", type=int, default=2, choices=(1, 2))
    options = parser.parse_args()
    for corner in options.corners:
        if corner not in CORNERS:
            sys.exit(f"unknown corner {corner}")
    folder = Path(options.run).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    start = time.time()

    with ThreadPoolExecutor(options.jobs) as pool:
        jobs = {corner: pool.submit(sweep, corner, folder) for corner in options.corners}
        results = {corner: job.result() for corner, job in jobs.items()}

    # write one table per corner
    for corner, rows in results.items():
        lines = ["code,VBN_V,T_S_ps,T_F_ps,LSB_ps"]
        lines += [f"{code},{vbn:.4f},{slow:.1f},{fast:.1f},{lsb:.2f}" for code, vbn, slow, fast, lsb in rows]
        (folder / f"ring_trim_{corner}.csv").write_text("\n".join(lines) + "\n")

    # print the span and step of each corner
    print(f"all corners done after {time.time() - start:.0f} s")
    print("corner   t_f/ps  codes 16..24 ps  max step/ps  span  monotonic")
    for corner, rows in results.items():
        found = summary(rows)
        inside = "%d..%d" % found["inside"] if found["inside"] else "none"
        span = "yes" if found["span_low"] and found["span_high"] else "no"
        print(f"{corner:8} {rows[0][3] / 14:6.1f}  {inside:15}  {found['max_step']:11.2f}  {span:4}  {found['monotonic']}")


if __name__ == "__main__":
    main()
