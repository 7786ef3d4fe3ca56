"""ngspice runs for the converter benches"""

import argparse
import os
import re
import subprocess
import sys
import time
from dataclasses import dataclass, replace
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
    def __init__(self, message, log=None):
        super().__init__(message)
        # the ngspice log of the run that failed, where there is one
        self.log = log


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

    def includes(self):
        """Models, cell netlists and fixtures, without the levels above the leaf blocks."""
        lines = [f".include {self.header}", f".include {self.netlist}"]
        return lines + [f".include {ROOT / fixture}" for fixture in self.fixtures]

    def preamble(self, title):
        lines = [f"* {title}", ".option klu"] + self.includes()
        lines += [f".include {ROOT / level}" for level in LEVELS]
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


# A time step that lands within rounding of a source breakpoint stalls ngspice at a few source
# times. Such a run is made again with a 5 % shorter step limit, and then at its own step limit
# with the stimulus moved by a ten-thousandth of a picosecond, far below what the bisections
# resolve: (factor on the step limit, shift in ps).
STALL_ATTEMPTS = ((1.0, 0.0), (0.95, 0.0), (1.0, 1e-4))


def stalled(error):
    """True when a failed run stopped on a time step too small, by its message or its log."""
    if "Timestep too small" in str(error):
        return True
    return error.log is not None and "Timestep too small" in error.log.read_text()


def retrying(simulate, step, what):
    """Run `simulate(step limit, shift in ps)` as STALL_ATTEMPTS say, on to the next while it stalls."""
    for attempt, (factor, shift) in enumerate(STALL_ATTEMPTS):
        try:
            return simulate(step * factor, shift)
        except SimulationError as error:
            if not stalled(error) or attempt == len(STALL_ATTEMPTS) - 1:
                raise
        print(f"{what}: time step stalled at a step limit of {step * factor:g}, repeated", flush=True)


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
        raise SimulationError(f"{name}: ngspice exited {result.returncode}, see {folder / 'run.log'}",
                              log=folder / "run.log")
    for line in log.splitlines():
        if re.search(r"\berror\b", line, re.IGNORECASE) and not any(
                measure in line.lower() for measure in optional):
            raise SimulationError(f"{name}: {line.strip()}")
    return parse_measures(log, [m.lower() for m in measures], optional)


class Session:
    """One ngspice process in pipe mode, for runs that alter the circuit between analyses.

    The netlist is parsed once, so the mismatch draw of a sample holds for every analysis.
    Every command and its output go to the run's log, and the commands alone to commands.txt,
    from which `ngspice -b` can repeat the run inside a .control block.
    """

    # output of a command that went wrong
    TROUBLE = re.compile(r"\berror\b|no such command|failed!|timestep too small|singular matrix|aborted",
                         re.IGNORECASE)

    def __init__(self, context, name, netlist):
        self.folder = context.folder / name
        self.folder.mkdir(parents=True, exist_ok=True)
        (self.folder / "netlist.sp").write_text(netlist)
        (self.folder / ".spiceinit").write_text(SPICEINIT)
        self.log = (self.folder / "run.log").open("w")
        self.commands = (self.folder / "commands.txt").open("w")
        self.count = 0
        print(f"running {name} at {context.corner}", flush=True)
        self.process = subprocess.Popen(["ngspice", "-p"], cwd=self.folder, stdin=subprocess.PIPE,
                                        stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, bufsize=1)
        self.command("source netlist.sp")

    def command(self, text, allowed=None):
        """Run one command and return its output lines; raise on anything that went wrong."""
        self.count += 1
        marker = f"@@done{self.count}"
        self.commands.write(text + "\n")
        self.commands.flush()
        self.process.stdin.write(f"{text}\necho {marker}\n")
        self.process.stdin.flush()
        started = time.monotonic()
        lines = []
        while True:
            line = self.process.stdout.readline()
            if not line:
                self.close()
                raise SimulationError(f"ngspice ended during: {text} (see {self.folder / 'run.log'})")
            self.log.write(line)
            stripped = line.strip()
            if stripped == marker:
                self.log.write(f"* {time.monotonic() - started:.2f} s\n")
                break
            if not stripped.startswith(("ngspice", "Circuit:")):
                lines.append(stripped)
        for line in lines:
            if self.TROUBLE.search(line) and not (allowed and allowed.search(line)):
                self.close()
                raise SimulationError(f"{text}: {line} (see {self.folder / 'run.log'})")
        return lines

    def measures(self, text, names):
        """Run commands that print 'name = value' and return the named values."""
        return parse_measures("\n".join(self.command(text)), [name.lower() for name in names])

    def close(self):
        if self.log.closed:
            return
        if self.process.poll() is None:
            self.process.stdin.write("quit\n")
            self.process.stdin.flush()
            try:
                self.process.wait(timeout=60)
            except subprocess.TimeoutExpired:
                self.process.kill()
        self.log.close()
        self.commands.close()

    def __enter__(self):
        return self

    def __exit__(self, *exc):
        self.close()


def bench_arguments(description):
    """Argument parser of a bench whose core may be driven by schematic fixtures."""
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("--fixture", action="append", default=[],
                        help="schematic of a block that drives the core in this bench, relative to the project")
    return parser


def bench_context(args):
    return replace(Context.from_environment(), fixtures=tuple(args.fixture))


def bench_main(main):
    """Run a bench's main; a failed simulation exits 2 with its reason."""
    try:
        sys.exit(main())
    except SimulationError as error:
        print(f"simulation failed: {error}", file=sys.stderr)
        sys.exit(2)
