#!/usr/bin/env python3
"""Extracted capacitance of the ring nodes and tap nets"""

import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from sawvern.extraction import NetlistError, net_caps  # noqa: E402

STAGES = 7
PAIR_LIMIT_FF = 0.3


def node_table(totals):
    """Rows of stage, slow, fast and their difference for the ring nodes and the tap nets."""
    rows = []
    for slow, fast in (("s", "f"), ("as", "af")):
        for stage in range(STAGES):
            names = (f"{slow}{stage}", f"{fast}{stage}")
            missing = [name for name in names if name not in totals]
            if missing:
                raise NetlistError(f"nets not in the netlist: {', '.join(missing)}")
            rows.append((names[0].upper(), totals[names[0]], names[1].upper(), totals[names[1]],
                         totals[names[0]] - totals[names[1]]))
    return rows


def worst_pair(rows, prefix):
    """The ring-node or tap-net pair with the largest slow-minus-fast difference, either sign."""
    chosen = [row for row in rows if row[0].startswith(prefix) and row[0][len(prefix)].isdigit()]
    return max(chosen, key=lambda row: abs(row[4]))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", nargs="?", default=str(ROOT / "build" / "extracted" / "core.spice"))
    args = parser.parse_args()
    path = Path(args.netlist)
    if not path.exists():
        sys.exit(f"no extracted netlist at {path}; run signoff extract signoff/core.toml core")
    print(f"reading {path}", flush=True)
    try:
        rows = node_table(net_caps(path.read_text().splitlines()))
    except NetlistError as error:
        sys.exit(f"{path}: {error}")

    print("| slow net | C (fF) | fast net | C (fF) | slow - fast (fF) |")
    print("|---|---|---|---|---|")
    for slow, slow_cap, fast, fast_cap, difference in rows:
        print(f"| {slow} | {slow_cap:.2f} | {fast} | {fast_cap:.2f} | {difference:+.2f} |")
    ring = worst_pair(rows, "S")
    taps = worst_pair(rows, "AS")
    ring_caps = [row[1] for row in rows[:STAGES]] + [row[3] for row in rows[:STAGES]]
    print(f"ring_pair_worst_fF={ring[4]:+.3f} at {ring[0]}/{ring[2]}")
    print(f"tap_pair_worst_fF={taps[4]:+.3f} at {taps[0]}/{taps[2]}")
    print(f"ring_node_span_fF={max(ring_caps) - min(ring_caps):.3f} from {min(ring_caps):.2f} to {max(ring_caps):.2f}")
    print(f"ring pairs within {PAIR_LIMIT_FF} fF: {'yes' if abs(ring[4]) <= PAIR_LIMIT_FF else 'no'}")


if __name__ == "__main__":
    main()
