#!/usr/bin/env python3
"""Trim sweep of both rings at each corner"""

import argparse
import os
import re
import subprocess
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from corners import CROSSED, LOCKED, table

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches/blocks/ring_trim.sp"
LIBRARY = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/combined/sky130.lib.spice")

# the locked and the crossed corners of tools/corners.py
CORNERS = table(LOCKED + CROSSED)
BAND = (16.0, 24.0)
TARGET = 20.0
STEP_LIMIT = 2.0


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


def model_file(corner, folder):
    """Write the corner's library section, with its resistor and capacitor corner, into the run folder."""
    process, _, _, passive = CORNERS[corner]

    # swap the passive corner into the transistor section
    models = "\n".join(section(LIBRARY, process))
    if passive != "nom":
        models = models.replace("res_nom", f"res_{passive}").replace("cap_nom", f"cap_{passive}")
        models = models.replace("res_typical__cap_typical", f"res_{passive}__cap_{passive}")
    # Write through a rename, and only on a change, because two decks of one corner can start together.
    path = folder / f"models_{corner}.spice"
    if not path.exists() or path.read_text() != models + "\n":
        staging = path.with_suffix(f".{os.getpid()}.{threading.get_ident()}")
        staging.write_text(models + "\n")
        staging.replace(path)
    return path


def corner_deck(corner, folder):
    _, vdd, temp, _ = CORNERS[corner]
    models = model_file(corner, folder)

    # point the deck at this corner
    text = DECK.read_text()
    text = re.sub(r"^\.lib .*$", f".include {models}", text, count=1, flags=re.M)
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
    """Codes whose LSB lies in the band, the largest LSB step between codes inside it, and the verdict."""
    lsb = [row[4] for row in rows]
    measured = [value == value for value in lsb]
    low = [code for code, value in enumerate(lsb) if value <= BAND[0]]
    high = [code for code, value in enumerate(lsb) if value >= BAND[1]]
    inside = [code for code, value in enumerate(lsb) if BAND[0] <= value <= BAND[1]]
    steps = [(lsb[code + 1] - lsb[code], code) for code in range(31)
             if lsb[code] < BAND[1] and lsb[code + 1] > BAND[0]]
    monotonic = all(lsb[code + 1] > lsb[code] for code in range(31) if measured[code] and measured[code + 1])
    nearest = min((code for code in range(32) if measured[code]), key=lambda code: abs(lsb[code] - TARGET))
    largest = max(steps) if steps else (float("nan"), None)

    # A code without a figure is accepted only above the first code that reaches the top of the band.
    top = min(high) if high else 32
    unmeasured = [code for code in range(top) if not measured[code]]
    span = bool(low) and bool(high)
    passed = span and monotonic and not unmeasured and largest[0] <= STEP_LIMIT
    return {"span_low": bool(low), "span_high": bool(high), "span": span,
            "inside": (min(inside), max(inside)) if inside else None,
            "max_step": largest[0], "step_codes": largest[1], "monotonic": monotonic,
            "nearest": nearest, "unmeasured": unmeasured, "pass": passed}


def main():
    parser = argparse.ArgumentParser(description="Sweep the trim code of both rings at each corner.")
    parser.add_argument("corners", nargs="*", help="corner names, the five locked corners by default")
    parser.add_argument("--crossed", action="store_true", help="run the crossed corners instead of the locked ones")
    parser.add_argument("--run", default=str(ROOT / "build/ring_trim"))
    parser.add_argument("--jobs", type=int, default=2, choices=(1, 2))
    options = parser.parse_args()
    corners = options.corners or list(CROSSED if options.crossed else LOCKED)
    for corner in corners:
        if corner not in CORNERS:
            sys.exit(f"unknown corner {corner}")
    folder = Path(options.run).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    start = time.time()

    with ThreadPoolExecutor(options.jobs) as pool:
        jobs = {corner: pool.submit(sweep, corner, folder) for corner in corners}
        results = {corner: job.result() for corner, job in jobs.items()}

    # write one table per corner
    for corner, rows in results.items():
        lines = ["code,VBN_V,T_S_ps,T_F_ps,LSB_ps"]
        lines += [f"{code},{vbn:.4f},{slow:.1f},{fast:.1f},{lsb:.2f}" for code, vbn, slow, fast, lsb in rows]
        (folder / f"ring_trim_{corner}.csv").write_text("\n".join(lines) + "\n")

    # print the span, step and verdict of each corner
    print(f"all corners done after {time.time() - start:.0f} s")
    print("corner          t_f/ps  codes 16..24 ps  20 ps at  max step/ps (codes)  span  monotonic  result")
    missed = []
    for corner, rows in results.items():
        found = summary(rows)
        inside = "%d..%d" % found["inside"] if found["inside"] else "none"
        near = f"{found['nearest']} ({rows[found['nearest']][4]:.1f})"
        codes = "%d-%d" % (found["step_codes"], found["step_codes"] + 1) if found["step_codes"] is not None else "-"
        span = "yes" if found["span"] else "no"
        result = "pass" if found["pass"] else "MISS"
        print(f"{corner:15} {rows[0][3] / 14:6.1f}  {inside:15}  {near:9}  {found['max_step']:6.2f} ({codes:5})        "
              f"{span:4}  {str(found['monotonic']):9}  {result}")
        if found["unmeasured"]:
            print(f"{corner}: no figure for codes {found['unmeasured']} below the top of the band")
        if not found["pass"]:
            missed.append(corner)
    if missed:
        sys.exit(f"trim span or step missed at {', '.join(missed)}")


if __name__ == "__main__":
    main()
