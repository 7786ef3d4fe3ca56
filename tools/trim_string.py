#!/usr/bin/env python3
"""Tap positions of the trim string"""

import argparse
import csv
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
# string elements and the units each holds
UNITS = {"sky130_fd_pr__res_high_po": 1, "trim_dac_unit8": 8}
TAPS = 32


class StringError(RuntimeError):
    pass


def say(text):
    sys.stdout.write(text + "\n")
    sys.stdout.flush()


def string_elements(text, subckt="trim_dac"):
    """(node, node, units) of every string element in one subcircuit of a netlist."""
    elements = []
    inside = False
    for line in text.splitlines():
        words = line.split(";")[0].split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            inside = words[1] == subckt
            continue
        if words[0].lower() == ".ends":
            inside = False
            continue
        if inside and words[0].lower().startswith("x"):
            model = next((word for word in words if word in UNITS), None)
            if model:
                elements.append((words[1], words[2], UNITS[model]))
    if not elements:
        raise StringError(f"no string elements in {subckt}")
    return elements


def tap_positions(elements, top="VDD", bottom="VSS"):
    """Units from the bottom of the string to each tap, and the string's total units.

    The string must be one chain from top to bottom, and every tap node (tapN) must lie on it.
    """
    following = {}
    for first, second, units in elements:
        if first in following:
            raise StringError(f"{first} branches")
        following[first] = (second, units)
    chain = [(top, 0)]
    node, total = top, 0
    while node != bottom:
        if node not in following:
            raise StringError(f"the string breaks at {node}")
        node, units = following.pop(node)
        total += units
        chain.append((node, total))
    if following:
        raise StringError(f"elements off the chain: {', '.join(sorted(following))}")
    positions = {}
    for node, down in chain:
        match = re.fullmatch(r"tap(\d+)", node)
        if match:
            positions[int(match.group(1))] = total - down
    if sorted(positions) != list(range(TAPS)):
        raise StringError(f"taps on the string: {sorted(positions)}, not 0 to {TAPS - 1}")
    return [positions[code] for code in range(TAPS)], total


def table_positions(path):
    rows = list(csv.DictReader(line for line in path.read_text().splitlines() if not line.startswith("#")))
    return [int(row["units_from_VSS"]) for row in sorted(rows, key=lambda row: int(row["code"]))]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--netlist", default="circuits/trim_dac.spice")
    parser.add_argument("--table", default="doc/tables/dac_taps.csv")
    args = parser.parse_args()
    try:
        positions, total = tap_positions(string_elements((ROOT / args.netlist).read_text()))
    except StringError as error:
        sys.exit(f"{args.netlist}: {error}")
    expected = table_positions(ROOT / args.table)
    say(f"{args.netlist}: {total} units, taps at {positions}")
    if positions != expected or total != 320:
        sys.exit(f"{args.netlist}: the taps differ from {args.table}: {expected}")
    say(f"the string matches {args.table}")


if __name__ == "__main__":
    main()
