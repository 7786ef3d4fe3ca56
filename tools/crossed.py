#!/usr/bin/env python3
"""Block benches at the crossed corners"""

import argparse
import csv
import math
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import ring_trim  # noqa: E402

ROOT = ring_trim.ROOT
BLOCKS_DIR = ROOT / "benches/blocks"
BLOCKS = ("rings", "dac", "laps", "detect", "control")
STRING_LIMIT = 40e-6
COUNTER_MARGIN = 0.15
CONTROL_CYCLES = 5
CLOCKED_POWER = 0.3e-3

# tap edge of the laps and detect benches, as in their locked wrappers
EDGE = {"tt": "40p", "sf": "40p", "fs": "40p", "ss": "60p", "ff": "30p"}
NUMBER = r"[-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?"


def say(text):
    sys.stdout.write(text + "\n")
    sys.stdout.flush()


def absolute(text):
    return text.replace("../../circuits/", f"{ROOT}/circuits/")


def full_deck(source, corner, folder):
    """Copy of a whole deck with the corner's models, temperature and supply."""
    _, vdd, temp, _ = ring_trim.CORNERS[corner]
    models = ring_trim.model_file(corner, folder)
    text = (BLOCKS_DIR / source).read_text()
    text, found_lib = re.subn(r"^\.lib .*$", f".include {models}", text, count=1, flags=re.M)
    text, found_temp = re.subn(r"^\.temp .*$", f".temp {temp}", text, count=1, flags=re.M)
    text, found_vdd = re.subn(r"^\.param vdd\s*=.*$", f".param vdd={vdd}", text, count=1, flags=re.M)
    if not (found_lib and found_temp and found_vdd):
        sys.exit(f"{source}: no .lib, .temp or .param vdd line to replace")
    return absolute(text)


def fast_stage_delay(corner, folder):
    """Fast stage delay for the tap sources, 5 to 10 ps under the ring sweep's T_F/14 at the corner."""
    path = folder / f"ring_trim_{corner}.csv"
    if not path.exists():
        sys.exit(f"{corner}: {path.name} missing, run the rings block first")
    with path.open() as handle:
        periods = [float(row["T_F_ps"]) for row in csv.DictReader(handle)]
    periods = [value for value in periods if value == value]
    if not periods:
        sys.exit(f"{corner}: no T_F in {path.name}")
    measured = sum(periods) / len(periods) / 14
    return 5 * math.floor(measured / 5) - 5, measured


def wrapped_deck(common, title, corner, folder):
    """Corner wrapper in the form of the locked ones, with the common body written in."""
    process, vdd, temp, _ = ring_trim.CORNERS[corner]
    models = ring_trim.model_file(corner, folder)
    delay, _ = fast_stage_delay(corner, folder)
    body = absolute((BLOCKS_DIR / common).read_text())
    header = [f"* {title}, {corner}", "", f".include {models}", f".temp {temp}", f".param vdd = {vdd}",
              f".param tf = {delay}p", f".param edge = {EDGE[process]}"]
    return "\n".join(header) + "\n" + body + "\n.end\n"


def simulate(block, corner, deck_text, folder):
    deck = folder / f"{block}_{corner}.sp"
    deck.write_text(deck_text)
    say(f"{corner}: running {deck.name}")
    result = subprocess.run(["ngspice", "-b", deck.name], capture_output=True, text=True, cwd=folder)
    log = result.stdout + result.stderr
    (folder / f"{block}_{corner}.log").write_text(log)
    say(f"{corner}: {deck.name} finished")
    return log


def values(pattern, log):
    return [float(match) for match in re.findall(pattern, log)]


# readers, each returning figures, the bench verdict and the budget verdict

def run_rings(corner, folder):
    rows = ring_trim.sweep(corner, folder)
    lines = ["code,VBN_V,T_S_ps,T_F_ps,LSB_ps"]
    lines += [f"{code},{vbn:.4f},{slow:.1f},{fast:.1f},{lsb:.2f}" for code, vbn, slow, fast, lsb in rows]
    (folder / f"ring_trim_{corner}.csv").write_text("\n".join(lines) + "\n")
    return read_rings(corner, folder)


def read_rings(corner, folder):
    path = folder / f"ring_trim_{corner}.csv"
    if not path.exists():
        return {"error": f"{path.name} missing"}
    with path.open() as handle:
        rows = [(int(row["code"]), float(row["VBN_V"]), float(row["T_S_ps"]), float(row["T_F_ps"]),
                 float(row["LSB_ps"])) for row in csv.DictReader(handle)]
    if len(rows) != 32:
        return {"error": f"{path.name} holds {len(rows)} codes"}
    found = ring_trim.summary(rows)
    inside = "%d..%d" % found["inside"] if found["inside"] else "none"
    codes = "%d-%d" % (found["step_codes"], found["step_codes"] + 1) if found["step_codes"] is not None else "-"
    figures = {"t_f/ps": f"{rows[0][3] / 14:.1f}", "LSB code 0/ps": f"{rows[0][4]:.1f}",
               "LSB code 31/ps": f"{rows[31][4]:.1f}", "codes 16..24 ps": inside,
               "20 ps at": f"{found['nearest']} ({rows[found['nearest']][4]:.1f})",
               "max step/ps": f"{found['max_step']:.2f} ({codes})", "monotonic": str(found["monotonic"])}
    return {"figures": figures, "bench": True, "budget": found["pass"]}


def run_dac(corner, folder):
    log = simulate("dac", corner, full_deck("dac_vbn.sp", corner, folder), folder)
    rows = re.findall(rf"^(\d+) ({NUMBER}) ({NUMBER})\s*$", log, re.M)
    if len(rows) != 32:
        return {"error": f"read {len(rows)} of 32 codes"}
    vbn = [float(row[1]) for row in rows]
    current = [float(row[2]) * 1e-6 for row in rows]
    falling = all(vbn[code + 1] < vbn[code] for code in range(31))
    figures = {"VBN code 0/V": f"{vbn[0]:.4f}", "VBN code 31/V": f"{vbn[31]:.4f}",
               "string current/uA": f"{max(current) * 1e6:.1f}", "VBN falls with code": str(falling)}
    return {"figures": figures, "bench": falling and min(current) > 0, "budget": max(current) < STRING_LIMIT}


def run_laps(corner, folder):
    delay, measured = fast_stage_delay(corner, folder)
    log = simulate("laps", corner, wrapped_deck("laps_common.sp", "Lap counter testbench", corner, folder), folder)
    counts = re.search(r"laps: counts NF_R (\S+) NF_F (\S+) NS_R (\S+) NS_F (\S+)", log)
    edges = re.search(r"laps: edges before FIRE NF_R (\S+) NF_F (\S+) NS_R (\S+) NS_F (\S+)", log)
    shortest = re.search(rf"laps: shortest toggle period ({NUMBER}) s against T_F ({NUMBER}) s, margin ({NUMBER})", log)
    lap_rate = re.search(rf"laps: first NF_R flop clock-to-Q ({NUMBER}) s", log)
    verdict = re.search(r"^laps: (PASS|FAIL)", log, re.M)
    if not (counts and edges and shortest and lap_rate and verdict):
        return {"error": "a laps figure is missing from the log"}
    seen = [int(float(value)) % 64 for value in edges.groups()]
    read = [int(float(value)) for value in counts.groups()]
    margin = float(shortest[3])
    figures = {"t_f/ps (ring)": f"{delay} ({measured:.1f})", "T_F/ns": f"{float(shortest[2]) * 1e9:.2f}",
               "counts NF_R NF_F NS_R NS_F": " ".join(map(str, read)),
               "expected": " ".join(map(str, seen)),
               "clock-to-Q/ps": f"{float(lap_rate[1]) * 1e12:.0f}",
               "shortest period/ps": f"{float(shortest[1]) * 1e12:.0f}", "margin": f"{margin * 100:.1f}%",
               "bench": verdict[1]}
    return {"figures": figures, "bench": verdict[1] == "PASS", "budget": margin >= COUNTER_MARGIN}


def run_detect(corner, folder):
    delay, measured = fast_stage_delay(corner, folder)
    log = simulate("detect", corner, wrapped_deck("detect_common.sp", "Coincidence detect testbench", corner, folder),
                   folder)
    latency = values(rf"detect: position \S+, latency {NUMBER} s or ({NUMBER}) comparisons", log)
    setup = values(rf"setup margin ({NUMBER}) s", log)
    hold = values(rf"data holds ({NUMBER}) s after the clock", log)
    hits = len(re.findall(r"detect: interval \S+ s, FIRE at comparison", log))
    verdict = re.search(r"^detect: (PASS|FAIL)", log, re.M)
    if len(latency) != 4 or len(setup) != 4 or len(hold) != 4 or not verdict:
        return {"error": "a detect figure is missing from the log"}
    figures = {"t_f/ps (ring)": f"{delay} ({measured:.1f})", "FIRE as expected": f"{hits} of 4",
               "latency/comparisons": f"{min(latency):.2f} to {max(latency):.2f}",
               "setup margin/ps": f"{min(setup) * 1e12:.0f}", "hold after clock/ps": f"{min(hold) * 1e12:.0f}",
               "bench": verdict[1]}
    good = verdict[1] == "PASS" and hits == 4 and min(setup) > 0 and min(hold) > 0
    return {"figures": figures, "bench": good, "budget": good, "latency": (min(latency), max(latency))}


def run_control(corner, folder):
    log = simulate("control", corner, full_deck("control_tt.sp", corner, folder), folder)
    printed = dict(re.findall(rf"^(\w+)\s+=\s+({NUMBER})\s*$", log, re.M))
    names = ("fire_to_done_edges", "fire_to_ready_edges", "fire3_to_ready_edges", "launch_to_done_edges",
             "valid1", "valid2", "idle_power", "busy_power")
    verdict = re.search(r"^control: (PASS|FAIL)", log, re.M)
    if not verdict or any(name not in printed for name in names):
        return {"error": "a control figure is missing from the log"}
    number = {name: float(printed[name]) for name in names}
    figures = {"FIRE to DONE/edges": f"{number['fire_to_done_edges']:.0f}",
               "FIRE to READY/edges": f"{number['fire_to_ready_edges']:.0f}, {number['fire3_to_ready_edges']:.0f}",
               "timeout DONE/edge": f"{number['launch_to_done_edges']:.0f}",
               "power idle, busy/uW": f"{number['idle_power'] * 1e6:.1f}, {number['busy_power'] * 1e6:.1f}",
               "bench": verdict[1]}
    cycles = max(number["fire_to_ready_edges"], number["fire3_to_ready_edges"])
    budget = cycles <= CONTROL_CYCLES and max(number["idle_power"], number["busy_power"]) < CLOCKED_POWER
    return {"figures": figures, "bench": verdict[1] == "PASS", "budget": budget}


RUNNERS = {"rings": run_rings, "dac": run_dac, "laps": run_laps, "detect": run_detect, "control": run_control}
LOGIC = ("laps", "detect", "control")


def same_as_locked(corner):
    """Locked corner with the same transistors, supply and temperature, if any."""
    process, vdd, temp, _ = ring_trim.CORNERS[corner]
    for name in ring_trim.LOCKED:
        if name != corner and ring_trim.CORNERS[name][:3] == (process, vdd, temp):
            return name
    return None


def main():
    parser = argparse.ArgumentParser(description="Run the shortest block benches at the crossed corners.")
    parser.add_argument("--all", action="store_true", help="every block at every crossed corner")
    parser.add_argument("--corner", nargs="*", default=[], help="corner names, the crossed ones by default")
    parser.add_argument("--block", nargs="*", default=[], choices=BLOCKS, help="blocks, all by default")
    parser.add_argument("--reuse-rings", action="store_true", help="read the ring sweeps already in the run folder")
    parser.add_argument("--run", default=str(ROOT / "runs/scratch/crossed"))
    parser.add_argument("--jobs", type=int, default=2, choices=(1, 2))
    options = parser.parse_args()
    corners = options.corner or list(ring_trim.CROSSED)
    blocks = options.block or list(BLOCKS)
    if not (options.all or options.corner or options.block):
        parser.error("name a corner or a block, or give --all")
    for corner in corners:
        if corner not in ring_trim.CORNERS:
            sys.exit(f"unknown corner {corner}")
    folder = Path(options.run).resolve()
    folder.mkdir(parents=True, exist_ok=True)

    # rings first, because the laps and detect tap sources take t_f from them
    results = {}
    if "rings" in blocks:
        if options.reuse_rings:
            results["rings"] = {corner: read_rings(corner, folder) for corner in corners}
        else:
            with ThreadPoolExecutor(options.jobs) as pool:
                jobs = {corner: pool.submit(run_rings, corner, folder) for corner in corners}
                results["rings"] = {corner: job.result() for corner, job in jobs.items()}

    # The logic benches hold no kit resistor or capacitor, so a crossing of the passives alone repeats a locked corner.
    skipped = [(block, corner, same_as_locked(corner)) for block in blocks if block in LOGIC for corner in corners
               if same_as_locked(corner)]
    for block, corner, locked in skipped:
        print(f"{corner}: {block} not run, the same netlist as {locked}")

    # the other blocks, two decks at a time
    with ThreadPoolExecutor(options.jobs) as pool:
        jobs = {(block, corner): pool.submit(RUNNERS[block], corner, folder)
                for block in blocks if block != "rings" for corner in corners
                if not (block in LOGIC and same_as_locked(corner))}
        for (block, corner), job in jobs.items():
            results.setdefault(block, {})[corner] = job.result()

    # print one table per block
    failed = []
    for block in blocks:
        print(f"\n{block}")
        for corner, found in results.get(block, {}).items():
            if "error" in found:
                print(f"  {corner:15} FAIL {found['error']}")
                failed.append(f"{block} {corner}")
                continue
            verdict = "pass" if found["bench"] and found["budget"] else "MISS"
            if verdict == "MISS":
                failed.append(f"{block} {corner}")
            text = ", ".join(f"{name} {value}" for name, value in found["figures"].items())
            print(f"  {corner:15} {verdict}  {text}")
    spans = [found["latency"] for found in results.get("detect", {}).values() if "latency" in found]
    if spans:
        print(f"\nFIRE latency over these corners: {min(low for low, _ in spans):.2f} to "
              f"{max(high for _, high in spans):.2f} comparisons")
    if failed:
        sys.exit("missed or failed: " + "; ".join(failed))
    print("every block passed at every corner run")


if __name__ == "__main__":
    main()
