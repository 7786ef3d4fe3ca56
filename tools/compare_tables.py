"""Compare regenerated sizing tables with the committed ones"""

import sys
from pathlib import Path

TOLERANCE = 1e-3


def cells(path):
    rows = [line.split(",") for line in path.read_text().splitlines() if not line.startswith("#")]
    if not rows:
        raise SystemExit(f"{path}: no rows")
    return rows


def same(a, b):
    if a == b:
        return True
    try:
        x, y = float(a), float(b)
    except ValueError:
        return a == b
    return abs(x - y) <= TOLERANCE * max(abs(x), abs(y), 1e-30)


def main(committed, rebuilt):
    committed, rebuilt = Path(committed), Path(rebuilt)
    names = sorted(p.name for p in committed.glob("*.csv"))
    if not names:
        print(f"no tables in {committed}")
        return 1
    differences = 0
    for name in names:
        fresh = rebuilt / name
        if not fresh.exists():
            print(f"{name}: not rebuilt")
            differences += 1
            continue
        old, new = cells(committed / name), cells(fresh)
        if len(old) != len(new):
            print(f"{name}: {len(old)} rows committed, {len(new)} rebuilt")
            differences += 1
            continue
        bad = sum(1 for a, b in zip(old, new) if len(a) != len(b) or not all(map(same, a, b)))
        print(f"{name}: {len(old)} rows, {bad} differ")
        differences += bad
    return 1 if differences else 0


if __name__ == "__main__":
    sys.exit(main(*sys.argv[1:3]))
