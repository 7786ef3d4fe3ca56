"""ngspice runs for the converter benches"""

import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
LEVELS = ["circuits/sawvern.spice"]
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
MEASURE = re.compile(rf"^\s*([a-z_][a-z0-9_]*)\s*=\s*({NUMBER})\b", re.IGNORECASE)
# The same start-up settings as signoff's own decks; without hsa the subcircuit expansion of the
# whole converter takes minutes instead of seconds.
SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset ngbehavior=hsa\n"
FAILED = re.compile(r"^\s*([a-z_][a-z0-9_]*)\s*=?\s*failed", re.IGNORECASE)


class SimulationError(RuntimeError):
    pass


@dataclass
class Context:
    """Where a bench runs: corner supply, model header and cell netlists."""

    header: Path
    netlist: Path
    folder: Path
    vdd: float
    corner: str
    fixtures: tuple = ()

    @classmethod
    def from_environment(cls):
        missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD")
                   if not os.environ.get(name)]
        if missing:
            raise SimulationError(f"run under signoff: {', '.join(missing)} not set")
        return cls(
            header=Path(os.environ["SIGNOFF_HEADER"]),
            netlist=Path(os.environ["SIGNOFF_NETLIST"]),
            folder=Path(os.environ["SIGNOFF_DIR"]),
            vdd=float(os.environ["SIGNOFF_VDD"]),
            corner=os.environ.get("SIGNOFF_CORNER", "unknown"),
        )

    def preamble(self, title):
        lines = [f"* {title}", ".option klu", f".include {self.header}", f".include {self.netlist}"]
        lines += [f".include {ROOT / level}" for level in list(self.fixtures) + LEVELS]
        return "\n".join(lines) + "\n"


def parse_measures(text, names, optional=()):
    """Values of the named measures; a missing or failed one is an error unless optional."""
    values = {}
    for line in text.splitlines():
        failed = FAILED.match(line)
        if failed and failed.group(1).lower() in names and failed.group(1).lower() not in optional:
            raise SimulationError(f"measure {failed.group(1)} failed")
        match = MEASURE.match(line)
        if match and match.group(1).lower() in names:
            values[match.group(1).lower()] = float(match.group(2))
    missing = [name for name in names if name not in values and name not in optional]
    if missing:
        raise SimulationError(f"measures not found in the log: {', '.join(missing)}")
    return values


def run(context, name, deck, measures, optional=()):
    """Run one deck in its own folder and return its measures."""
    folder = context.folder / name
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "run.sp"
    path.write_text(deck)
    (folder / ".spiceinit").write_text(SPICEINIT)
    print(f"running {name} at {context.corner}", flush=True)
    result = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / "run.log").write_text(log)
    if result.returncode != 0:
        raise SimulationError(f"{name}: ngspice exited {result.returncode}, see {folder / 'run.log'}")
    for line in log.splitlines():
        if re.search(r"\berror\b", line, re.IGNORECASE) and not any(
                measure in line.lower() for measure in optional):
            raise SimulationError(f"{name}: {line.strip()}")
    return parse_measures(log, [m.lower() for m in measures], optional)


def bench_main(main):
    """Run a bench's main; a failed simulation exits 2 with its reason."""
    try:
        sys.exit(main())
    except SimulationError as error:
        print(f"simulation failed: {error}", file=sys.stderr)
        sys.exit(2)
