#!/usr/bin/env python3
"""Vernier core layout"""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parents[1]
PDK = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A"
KIT_GDS = PDK / "libs.ref" / "sky130_fd_sc_hd" / "gds" / "sky130_fd_sc_hd.gds"
MAGICRC = PDK / "libs.tech" / "magic" / "sky130A.magicrc"

# layers (GDS layer, datatype)
NWELL = (64, 20)
NSDM, PSDM = (93, 44), (94, 20)
MET1, MET2, MET3 = (68, 20), (69, 20), (70, 20)
MCON, VIA1, VIA2 = (67, 44), (68, 44), (69, 44)
LABEL = {MET1: (68, 5), MET2: (69, 5), MET3: (70, 5)}

# wiring rules, um
TRACK_WIDTH = 0.30          # met2 track: encloses via1 and via2 without pads
TRACK_PITCH = 0.48          # stubs from opposite rows may land on neighbouring tracks
STUB_WIDTH = 0.17           # met1 stub, widened to a pad at its via
NARROW_TRACK = 0.14         # met2 track in a ring channel, widened to a pad at each via
LINK_WIDTH = 0.33           # met3 link: 0.065 around via2
CHANNEL_MARGIN = 0.45       # row outline to the nearest track centre
STD_HEIGHT = 2.72

# devices without guard rings on a common column grid, with a tap strip along every row
COLUMNS = 8
COLUMN_PITCH = 1.05         # widest device, L 0.2, plus 0.27 um diffusion spacing
SLICE_PITCH = COLUMNS * COLUMN_PITCH
TAP_GAP = 0.15              # row implant to tap implant
TAP_START = -1.0            # tap strips start left of the core, where their contact pads are

# slices hold stages in folded order, so every ring node spans two slices but nodes 3 and 6
STAGE_AT = [0, 6, 1, 5, 2, 4, 3]
SLOT = {stage: slot for slot, stage in enumerate(STAGE_AT)}
STAGES = 7


# device sizes from the schematic

def schematic_sizes():
    """W and L of every transistor of the core's sub-blocks, keyed by (subckt, instance)."""
    sizes = {}
    for name in ("ring_slow", "ring_fast", "tapbuf", "arbiter"):
        subckt = None
        for line in (ROOT / "circuits" / f"{name}.spice").read_text().splitlines():
            words = line.split()
            if not words:
                continue
            if words[0] == ".subckt":
                subckt = words[1]
            elif words[0].startswith("x") and "sky130_fd_pr__" in line:
                model = next(w for w in words if w.startswith("sky130_fd_pr__"))
                w = float(re.search(r"\bw=([\d.]+)", line).group(1))
                length = float(re.search(r"\bl=([\d.]+)", line).group(1))
                kind = "nfet" if "nfet" in model else "pfet"
                sizes[(subckt, words[0])] = (kind, w, length)

    # the footer is drawn in three parts to keep its row as low as the fast ring's
    kind, w, length = sizes[("ring_slow_stage", "xnf")]
    sizes[("ring_slow_stage", "xnf_part")] = (kind, round(w / 3, 3), length)
    return sizes


# row templates: column, (subckt, device), gate net, left strip net, right strip net
# A ring node's drains are wired by a met3 drop between the rows (DRAIN), not by stubs.

DRAIN = "drain"
DROP = "drop"               # a strip wired by a met3 drop to its net's track in the next channel


def enable(k, ring):
    return ("EN_S" if ring == "S" else "EN_F") if k == 0 else "VDD"


def ring_p_row(k, ring):
    prev = (k - 1) % STAGES
    stage = "ring_slow_stage" if ring == "S" else "ring_fast_stage"
    tap, arbiter_in, latch = ("s", "xmpa_in", "LA") if ring == "S" else ("f", "xmpb_in", "LB")
    return [
        (1, (stage, "xpb"), enable(k, ring), "VDD", DRAIN),
        (2, (stage, "xpa"), f"{ring}{prev}", DRAIN, "VDD"),
        (3, ("tapbuf", "xp1"), f"{ring}{k}", "VDD", f"xtap_{tap}_mid"),
        (4, ("arbiter", arbiter_in), f"{ring}{k}", "VDD", (DROP, latch)),
    ]


def ring_n_row(k, ring):
    prev = (k - 1) % STAGES
    if ring == "S":
        return [
            (0, ("ring_slow_stage", "xnf_part"), "VBN", "VSS", "xslow_foot"),
            (1, ("ring_slow_stage", "xnb"), enable(k, ring), "xslow_foot", "xslow_mid"),
            (2, ("ring_slow_stage", "xna"), f"S{prev}", DRAIN, "xslow_mid"),
            (3, ("tapbuf", "xn1"), f"S{k}", "VSS", "xtap_s_mid"),
            (4, ("arbiter", "xmna_in"), f"S{k}", "MA", "VSS"),
            (5, ("ring_slow_stage", "xnf_part"), "VBN", "xslow_foot", "VSS"),
            (6, ("ring_slow_stage", "xnf_part"), "VBN", "VSS", "xslow_foot"),
        ]
    return [
        (1, ("ring_fast_stage", "xnb"), enable(k, ring), "VSS", "xfast_mid"),
        (2, ("ring_fast_stage", "xna"), f"F{prev}", DRAIN, "xfast_mid"),
        (3, ("tapbuf", "xn1"), f"F{k}", "VSS", "xtap_f_mid"),
        (4, ("arbiter", "xmnb_in"), f"F{k}", "MB", "VSS"),
    ]


def arbiter_row(side, kind):
    """One half of the arbiter body and the tap buffer's output stage of the same ring."""
    own, other = ("A", "B") if side == "A" else ("B", "A")
    half, tap = side.lower(), ("s" if side == "A" else "f")
    first, output = ("SF", "AS") if side == "A" else ("FF", "AF")
    latch, cross = f"L{own}", f"L{other}"
    grant, grant_bar = f"G{own}", f"G{own}B"
    if kind == "p":
        return [
            (0, ("arbiter", f"xmb{half}2_p"), grant_bar, first, "VDD"),
            (1, ("arbiter", f"xmb{half}1_p"), grant, "VDD", grant_bar),
            (2, ("arbiter", f"xmf{half}_p"), latch, grant, cross),
            (3, ("arbiter", f"xmp{half}_x"), cross, latch, "VDD"),
            (4, ("tapbuf", "xp2"), f"xtap_{tap}_mid", output, "VDD"),
        ]
    return [
        (0, ("arbiter", f"xmb{half}2_n"), grant_bar, first, "VSS"),
        (1, ("arbiter", f"xmb{half}1_n"), grant, "VSS", grant_bar),
        (2, ("arbiter", f"xmf{half}_n"), latch, grant, "VSS"),
        (3, ("arbiter", f"xmn{half}_x"), cross, latch, f"M{own}"),
        (4, ("tapbuf", "xn2"), f"xtap_{tap}_mid", output, "VSS"),
    ]


# rows from bottom to top: name, template, kind, gate side, channel of the strips, channel of the gates
ROWS = [
    ("fast_p", lambda k: ring_p_row(k, "F"), "p", "top", "fast_strips", "fast_gates"),
    ("fast_n", lambda k: ring_n_row(k, "F"), "n", "bottom", "fast_mid", "fast_gates"),
    ("body_b_p", lambda k: arbiter_row("B", "p"), "p", "top", "fast_mid", "b_gates"),
    ("body_b_n", lambda k: arbiter_row("B", "n"), "n", "bottom", "middle", "b_gates"),
    ("body_a_n", lambda k: arbiter_row("A", "n"), "n", "top", "middle", "a_gates"),
    ("body_a_p", lambda k: arbiter_row("A", "p"), "p", "bottom", "slow_mid", "a_gates"),
    ("slow_n", lambda k: ring_n_row(k, "S"), "n", "top", "slow_mid", "slow_gates"),
    ("slow_p", lambda k: ring_p_row(k, "S"), "p", "bottom", "slow_strips", "slow_gates"),
]
ORDER = ["fast_strips", "fast_p", "fast_gates", "fast_n", "fast_mid", "body_b_p", "b_gates", "body_b_n",
         "middle", "body_a_n", "a_gates", "body_a_p", "slow_mid", "slow_n", "slow_gates", "slow_p",
         "slow_strips"]
RING_ROWS = {"slow_p", "slow_n", "fast_p", "fast_n"}

# tracks of the slow half, bottom up; the fast half mirrors them
# Rows on either side of a channel keep their tracks on their own side, so that stubs from
# opposite rows never meet. Ring nodes whose tracks never overlap share a track, and nodes that
# follow each other in the ring are kept apart by the supplies. EN_S shares the track of S1,
# whose node never reaches slice 0.
SLOW_CHANNELS = {
    "a_gates": ["xtap_s_mid", "LB", "LA", "GA", "GAB"],
    "slow_mid": ["VDD", "SF", "LB", "GAB", "GA", "LA", "AS", "MA", "xtap_s_mid", "xslow_mid", "xslow_foot", "VSS"],
    "slow_gates": ["VBN", "VDD", ("S0", "S2"), "VSS", ("S5", "S3"), "S1", ("S6", "S4")],
    "slow_strips": ["VDD", "xtap_s_mid", "AS", "SF"],
}
SHARED_TRACK = {("slow_gates", "EN_S"): "S1", ("fast_gates", "EN_F"): "F1"}
MIRROR = {"LA": "LB", "LB": "LA", "MA": "MB", "GA": "GB", "GAB": "GBB", "SF": "FF", "AS": "AF",
          "xtap_s_mid": "xtap_f_mid", "xslow_mid": "xfast_mid", "VDD": "VDD", "VSS": "VSS",
          **{f"S{k}": f"F{k}" for k in range(STAGES)}}
FAST_NAMES = {"a_gates": "b_gates", "slow_mid": "fast_mid", "slow_gates": "fast_gates", "slow_strips": "fast_strips"}
CHANNELS = {"middle": ["AF", "MB", "LB", "GB", "GBB", "FF", "VSS", "SF", "GAB", "GA", "LA", "MA", "AS"]}
for _slow, _fast in FAST_NAMES.items():
    CHANNELS[_slow] = list(SLOW_CHANNELS[_slow])
    CHANNELS[_fast] = [tuple(MIRROR[part] for part in name) if isinstance(name, tuple) else MIRROR.get(name)
                       for name in reversed(SLOW_CHANNELS[_slow])]

# met3 links from the slice's left edge: slow net, fast net, x, channels of each
# Links of the two halves share an x. The latch nets cross the middle apart from each other,
# each beside a supply and a free place, so that both see the same neighbours.
LINKS = [
    ("AS", "AF", 0.72, ["slow_strips", "slow_mid", "middle"], ["middle", "fast_mid", "fast_strips"]),
    ("xtap_s_mid", "xtap_f_mid", 3.24, ["slow_strips", "slow_mid", "a_gates"],
     ["b_gates", "fast_mid", "fast_strips"]),
    ("SF", "FF", 6.005, ["slow_strips", "slow_mid", "middle"], ["middle", "fast_mid"]),
    ("MA", "MB", 7.02, ["slow_mid", "middle"], ["middle", "fast_mid"]),
    ("GA", "GB", 7.65, ["slow_mid", "a_gates", "middle"], ["middle", "b_gates", "fast_mid"]),
    ("GAB", "GBB", 8.28, ["slow_mid", "a_gates", "middle"], ["middle", "b_gates", "fast_mid"]),
]
WHOLE_LINKS = [
    ("VSS", 1.35, ["slow_mid", "slow_gates", "middle", "fast_gates", "fast_mid"]),
    ("LB", 1.98, ["slow_mid", "a_gates", "middle", "b_gates", "fast_mid"]),
    ("VDD", 3.87, ["slow_strips", "slow_gates", "slow_mid", "fast_mid", "fast_gates", "fast_strips"]),
    ("LA", 4.945, ["slow_mid", "a_gates", "middle", "b_gates", "fast_mid"]),
]
# track pieces of the latch nets that must match between the halves: (channel, net) pairs
MATCHED_TRACKS = [(("slow_mid", "LA"), ("fast_mid", "LB")), (("slow_mid", "LB"), ("fast_mid", "LA"))]

# kit cells from the slice's left edge: cell, net on A, net on the output (labelled when a port)
SLOW_CELLS = [("tapvpwrvgnd_1", None, None), ("buf_2", "AS", "CS"), ("buf_2", "AS", "TS"),
              ("tapvpwrvgnd_1", None, None), ("fill_1", None, None), ("fill_1", None, None),
              ("inv_1", "SF", "SFL"), ("tapvpwrvgnd_1", None, None)]
FAST_CELLS = [("tapvpwrvgnd_1", None, None), ("buf_2", "AF", "CF"), ("buf_2", "AF", "TF"),
              ("tapvpwrvgnd_1", None, None), ("fill_1", None, None), ("fill_1", None, None),
              ("fill_1", None, None), ("fill_1", None, None), ("tapvpwrvgnd_1", None, None)]
CELL_WIDTH = {"tapvpwrvgnd_1": 0.46, "buf_2": 1.84, "inv_1": 1.38, "fill_1": 0.46}
CELL_PINS = {"buf_2": ((0.2625, 1.17), (1.1875, 2.0)), "inv_1": ((0.485, 1.195), (0.885, 2.0))}
PORTS_OUT = {f"TS{k}" for k in range(STAGES)} | {f"TF{k}" for k in range(STAGES)} | {"CS0", "CF0"}

GLOBAL = {"VSS", "VDD", "VBN"}
RING_CHANNELS = {"slow_gates", "fast_gates"}
LOCAL = {"AS", "AF", "SF", "FF", "TS", "TF", "CS", "CF", "SFL"}


def net_name(generic, k):
    """Net of slice k for a generic track, link or template name."""
    if generic in GLOBAL or generic in ("EN_S", "EN_F") or re.fullmatch(r"[SF]\d", generic):
        return generic
    if generic in LOCAL:
        return f"{generic}{k}"
    match = re.fullmatch(r"(xtap_[sf]|xslow|xfast)_(mid|foot)", generic)
    if match:
        block = match.group(1)
        return f"{block}{k}_{match.group(2)}" if block.startswith("xtap") else f"{block}_x{k}_{match.group(2)}"
    return f"xarb{k}_{generic}"


# devices from the kit's generators

def device_key(kind, w, length, gate):
    return f"{kind[0]}_w{round(w * 100)}_l{round(length * 100)}_{gate[0]}"


def draw_cells(devices, taps, folder):
    """Draw each transistor with Magic's SKY130 procedures and the tap strips, one GDS file each."""
    folder.mkdir(parents=True, exist_ok=True)
    lines = []
    for key, (kind, w, length, gate) in sorted(devices.items()):
        top, bottom = (1, 0) if gate == "top" else (0, 1)
        lines += [f"cellname create {key}", f"load {key}", "box 0 0 0 0",
                  f"set p [dict merge [sky130::sky130_fd_pr__{kind}_01v8_defaults] "
                  f"{{w {w} l {length} topc {top} botc {bottom} guard 0}}]",
                  f"sky130::sky130_fd_pr__{kind}_01v8_check $p",
                  f"sky130::sky130_fd_pr__{kind}_01v8_draw $p",
                  f"gds write {folder / key}.gds"]

    # tap strips, with a met1 pad at the left end
    for key, (contact, length) in sorted(taps.items()):
        lines += [f"cellname create {key}", f"load {key}",
                  f"box 0 0 {length}um 0.17um", f"paint {contact}", "paint li",
                  "box 0 0 0.5um 0.17um", "paint mcon", "box -0.03um -0.06um 0.53um 0.23um", "paint m1",
                  f"gds write {folder / key}.gds"]
    lines.append("quit -noprompt")
    script = folder / "devices.tcl"
    script.write_text("\n".join(lines) + "\n")
    result = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(MAGICRC), str(script)],
                            capture_output=True, text=True, cwd=folder)
    missing = [key for key in list(devices) + list(taps) if not (folder / f"{key}.gds").exists()]
    if result.returncode != 0 or missing:
        sys.exit(f"magic failed on {missing or 'the device script'}:\n{result.stdout[-2000:]}{result.stderr[-2000:]}")


def read_cell(path, key):
    library = gdstk.read_gds(str(path))
    return next(cell for cell in library.cells if cell.name == key)


def layer_box(polygons, layer):
    boxes = [p.bounding_box() for p in polygons if (p.layer, p.datatype) == layer]
    return (min(b[0][0] for b in boxes), min(b[0][1] for b in boxes),
            max(b[1][0] for b in boxes), max(b[1][1] for b in boxes))


class Device:
    """A generated transistor: its cell and the rectangles that the wiring lands on."""

    def __init__(self, path, key):
        self.cell = read_cell(path, key)
        (self.left, self.bottom), (self.right, self.top) = self.cell.bounding_box()
        flat = self.cell.copy(key + "_flat").flatten()
        metal = [p.bounding_box() for p in flat.polygons if (p.layer, p.datatype) == MET1]

        def centre(box):
            return (box[0][0] + box[1][0]) / 2

        pads = [b for b in metal if abs(centre(b)) < 0.01 and b[1][1] - b[0][1] < 0.3]
        self.strips = sorted((b for b in metal if 0.1 < abs(centre(b)) < 0.4 and b[1][0] - b[0][0] < 0.3),
                             key=centre)
        if len(pads) != 1 or len(self.strips) != 2:
            sys.exit(f"{key}: found {len(pads)} gate pads and {len(self.strips)} strips")
        self.gate = pads[0]
        self.implant = NSDM if key.startswith("n") else PSDM
        self.implant_box = layer_box(flat.polygons, self.implant)


# drawing

def snap(value, grid=0.005):
    return round(round(value / grid) * grid, 4)


class Drawing:
    """The top cell, with the drawn wire length of every net for the summary."""

    def __init__(self, name):
        self.cell = gdstk.Cell(name)
        self.wire = {}

    def box(self, layer, x0, y0, x1, y1, net=None):
        x0, y0, x1, y1 = (snap(v) for v in (x0, y0, x1, y1))
        if net:
            self.wire[(net, layer)] = self.wire.get((net, layer), 0.0) + max(abs(x1 - x0), abs(y1 - y0))
        self.cell.add(gdstk.rectangle((min(x0, x1), min(y0, y1)), (max(x0, x1), max(y0, y1)),
                                      layer=layer[0], datatype=layer[1]))

    def square(self, layer, x, y, side):
        x, y = snap(x), snap(y)
        self.box(layer, x - side / 2, y - side / 2, x + side / 2, y + side / 2)

    def via1(self, x, y):
        self.square(VIA1, x, y, 0.15)

    def via2(self, x, y):
        self.square(VIA2, x, y, 0.20)

    def via12(self, x, y):
        """met1 up to a met3 pad on one spot."""
        x, y = snap(x), snap(y)
        self.box(MET1, x - 0.13, y - 0.16, x + 0.13, y + 0.16)
        self.via1(x, y)
        self.box(MET2, x - 0.14, y - 0.185, x + 0.14, y + 0.185)
        self.via2(x, y)
        self.square(MET3, x, y, LINK_WIDTH)

    def stack(self, x, y):
        """li pin up to a met3 pad: mcon, via1 and via2 on one spot."""
        self.square(MCON, x, y, 0.17)
        self.via12(x, y)

    def label(self, layer, text, x, y):
        self.cell.add(gdstk.Label(text, (x, y), layer=LABEL[layer][0], texttype=LABEL[layer][1]))


def channel_height(channel):
    return 2 * CHANNEL_MARGIN + (len(CHANNELS[channel]) - 1) * TRACK_PITCH


def track_index(channel, k):
    """Net to track number of one channel in the slice of stage k."""
    index = {}
    for number, entry in enumerate(CHANNELS[channel]):
        for name in entry if isinstance(entry, tuple) else (entry,):
            if name is not None:
                index[net_name(name, k)] = number
    for (shared_channel, net), host in SHARED_TRACK.items():
        if shared_channel == channel and k == 0:
            index[net] = index[host]
    return index


def build(out_dir):
    sizes = schematic_sizes()
    rows = {name: (template, kind, gate, strips, gates) for name, template, kind, gate, strips, gates in ROWS}
    width = SLICE_PITCH * len(STAGE_AT)

    # device variants and tap strips
    variants = {}
    for name, (template, kind, gate, _, _) in rows.items():
        for _, device, _, _, _ in template(1):
            kind_, w, length = sizes[device]
            variants[device_key(kind_, w, length, gate)] = (kind_, w, length, gate)
    # Magic spaces the tap contacts 0.34 um apart, and this length leaves 0.155 um at each end
    tap_length = round(0.34 * -(-(width - TAP_START - 0.14) // 0.34) + 0.14, 2)
    taps = {"tap_p": ("ptapc", tap_length), "tap_n": ("ntapc", tap_length)}
    cell_dir = out_dir / "devices"
    draw_cells(variants, taps, cell_dir)
    devices = {key: Device(cell_dir / f"{key}.gds", key) for key in variants}
    tap_cells = {key: read_cell(cell_dir / f"{key}.gds", key) for key in taps}

    def variant(gate, device):
        kind, w, length = sizes[device]
        return devices[device_key(kind, w, length, gate)]

    # vertical plan, bottom up, between the two rows of kit cells
    # A row is its devices, aligned on the gate side, and its tap strip on the strip side.
    plan = {}
    bottom_cells = STD_HEIGHT + 0.24
    y = bottom_cells + 0.5
    for name in ORDER:
        if name in CHANNELS:
            plan[name] = snap(y)
            y += channel_height(name)
            continue
        template, kind, gate, _, _ = rows[name]
        parts = [variant(gate, device) for _, device, _, _, _ in template(1)]
        height = max(part.top - part.bottom for part in parts)
        implant_height = max(part.implant_box[3] - part.implant_box[1] for part in parts)
        tap_band = TAP_GAP + 0.125 * 2 + 0.17 + (0.18 if kind == "p" else 0.0)
        total = max(height, implant_height) + tap_band
        plan[name] = (snap(y), snap(y + total))
        y += total
    top_cells = snap(y + 0.5)
    rails = {"VSS": [snap(bottom_cells), top_cells],
             "VDD": [snap(bottom_cells - STD_HEIGHT), snap(top_cells + STD_HEIGHT)]}

    def track_y(channel, number):
        return plan[channel] + CHANNEL_MARGIN + number * TRACK_PITCH

    drawing = Drawing("core")
    kit_cells = gdstk.read_rawcells(str(KIT_GDS))
    stubs = []       # (channel, net, x, y at the device, direction to the track)
    drains = {}      # (net, slot) -> [(x, y, kind)] ring-node drain landings
    drops = []       # (channel, net, x, y at the strip) met3 drops from a strip to a track
    links = []       # (net, x, channels)
    pins = []        # (net, x, y) kit-cell inputs

    # rows, with their implant, well and tap strip drawn whole
    for name in ORDER:
        if name not in rows:
            continue
        template, kind, gate, strip_channel, gate_channel = rows[name]
        bottom, top = plan[name]
        toward_gate = 1 if gate == "top" else -1
        outer = []
        for slot, k in enumerate(STAGE_AT):
            left = slot * SLICE_PITCH
            for column, device, gate_net, left_net, right_net in template(k):
                part = variant(gate, device)
                x = snap(left + (column + 0.5) * COLUMN_PITCH)
                y_dev = top - part.top if gate == "top" else bottom - part.bottom
                drawing.cell.add(gdstk.Reference(part.cell, (x, y_dev)))
                box = part.implant_box
                outer.append((x + box[0], y_dev + box[1], x + box[2], y_dev + box[3]))

                pad = part.gate
                stubs.append((gate_channel, net_name(gate_net, k), x,
                              y_dev + (pad[0][1] if gate == "top" else pad[1][1]), toward_gate))
                for strip, net in zip(part.strips, (left_net, right_net)):
                    strip_x = x + (strip[0][0] + strip[1][0]) / 2
                    outer_end = y_dev + (strip[0][1] if gate == "top" else strip[1][1])
                    inner_end = y_dev + (strip[1][1] if gate == "top" else strip[0][1])
                    if isinstance(net, tuple):
                        target = "slow_mid" if name.startswith("slow") else "fast_mid"
                        drops.append((target, net_name(net[1], k), snap(strip_x),
                                      snap(inner_end - 0.25 * toward_gate)))
                    elif net == DRAIN:
                        ring = "S" if name.startswith("slow") else "F"
                        drains.setdefault((f"{ring}{k}", slot), []).append(
                            (snap(strip_x), snap(inner_end - 0.25 * toward_gate), outer_end))
                    else:
                        stubs.append((strip_channel, net_name(net, k), strip_x,
                                      outer_end + 0.1 * toward_gate, -toward_gate))

        # one implant over the row, so that neighbours never leave a gap under the spacing rule
        x0, x1 = min(b[0] for b in outer), max(b[2] for b in outer)
        y0, y1 = min(b[1] for b in outer), max(b[3] for b in outer)
        implant = NSDM if kind == "n" else PSDM
        drawing.box(implant, x0, y0, x1, y1)

        # tap strip on the strip side, its implant clear of the row's
        if gate == "top":
            tap_y = y0 - TAP_GAP - 0.125 - 0.17
        else:
            tap_y = y1 + TAP_GAP + 0.125
        tap = "tap_p" if kind == "n" else "tap_n"
        drawing.cell.add(gdstk.Reference(tap_cells[tap], (TAP_START, snap(tap_y))))
        supply = "VSS" if kind == "n" else "VDD"
        stubs.append((strip_channel, supply, TAP_START + 0.25, snap(tap_y) + 0.085, -toward_gate))
        if kind == "p":
            drawing.box(NWELL, min(x0, TAP_START - 0.125) - 0.18, min(y0, tap_y) - 0.18,
                        max(x1, TAP_START + tap_length + 0.125) + 0.18, max(y1, tap_y + 0.17) + 0.18)

    # kit cells, the bottom row flipped
    for slot, k in enumerate(STAGE_AT):
        left = slot * SLICE_PITCH
        for cells, base, flipped in ((SLOW_CELLS, top_cells, False), (FAST_CELLS, bottom_cells, True)):
            position = left
            for cell_name, input_net, output_net in cells:
                cell = kit_cells[f"sky130_fd_sc_hd__{cell_name}"]
                drawing.cell.add(gdstk.Reference(cell, (position, base), x_reflection=flipped))
                if input_net is not None:
                    (in_x, in_y), (out_x, out_y) = CELL_PINS[cell_name]
                    sign = -1 if flipped else 1
                    pins.append((net_name(input_net, k), snap(position + in_x), snap(base + sign * in_y)))
                    output = net_name(output_net, k)
                    if output in PORTS_OUT:
                        x_out, y_out = snap(position + out_x), snap(base + sign * out_y)
                        drawing.square(MCON, x_out, y_out, 0.17)
                        drawing.box(MET1, x_out - 0.13, y_out - 0.17, x_out + 0.13, y_out + 0.17)
                        drawing.label(MET1, output, x_out, y_out)
                position += CELL_WIDTH[cell_name]

        # links
        for slow, fast, offset, slow_channels, fast_channels in LINKS:
            links.append((net_name(slow, k), snap(left + offset), slow_channels))
            links.append((net_name(fast, k), snap(left + offset), fast_channels))
        for net, offset, channels in WHOLE_LINKS:
            links.append((net_name(net, k), snap(left + offset), channels))

    # one well under each row of kit cells, so that the rows of neighbouring slices merge
    for base, sign in ((top_cells, 1), (bottom_cells, -1)):
        drawing.box(NWELL, -0.19, base + sign * 1.305, width - SLICE_PITCH + 7.36 + 0.19, base + sign * 2.91)

    # stubs onto their tracks
    indices = {(channel, slot): track_index(channel, k) for channel in CHANNELS for slot, k in enumerate(STAGE_AT)}

    def locate(channel, net, x):
        slot = min(max(int(x // SLICE_PITCH), 0), len(STAGE_AT) - 1)
        index = indices[(channel, slot)]
        if net not in index:
            sys.exit(f"net {net} has no track in channel {channel} at x {x:.2f}")
        return snap(track_y(channel, index[net]))

    points = {}      # (channel, net, y) -> x of every via on the track
    landings = {}
    for channel, net, x, y_end, direction in stubs:
        y_track = locate(channel, net, x)
        drawing.box(MET1, x - STUB_WIDTH / 2, y_end, x + STUB_WIDTH / 2, y_track + 0.16 * direction, net)
        landings.setdefault((channel, net, y_track), []).append(x)

    # one via where stubs of one net land side by side, joined on met1
    for key, xs in landings.items():
        xs.sort()
        group = [xs[0]]
        for x in xs[1:] + [None]:
            if x is not None and x - group[-1] < 0.32:
                group.append(x)
                continue
            drawing.via1(group[0], key[2])
            drawing.box(MET1, group[0] - 0.13, key[2] - 0.16, group[0] + 0.13, key[2] + 0.16)
            if len(group) > 1:
                drawing.box(MET1, group[0] - 0.13, key[2] - 0.16, group[-1] + 0.13, key[2] + 0.16)
            points.setdefault(key, []).extend(group)
            group = [x]

    # ring-node drains: the two p strips joined at their outer ends, a met3 drop to the n strip
    for (net, slot), landing in drains.items():
        channel = "slow_gates" if net[0] == "S" else "fast_gates"
        xs = sorted({x for x, _, _ in landing})
        drop_x = xs[-1]
        p_strips = [item for item in landing if abs(item[0] - drop_x) > 0.01]
        for x, _, outer_end in p_strips:
            partner = [item for item in landing if abs(item[0] - drop_x) < 0.01 and
                       abs(item[2] - outer_end) < 1.0]
            y_bar = partner[0][2] if partner else outer_end
            drawing.box(MET1, x - 0.13, y_bar - 0.13, drop_x + 0.13, y_bar + 0.13, net)
        ys = []
        for x, y_via, _ in landing:
            if abs(x - drop_x) < 0.01:
                drawing.via12(x, y_via)
                ys.append(y_via)
        y_track = locate(channel, net, drop_x)
        drawing.via2(drop_x, y_track)
        points.setdefault((channel, net, y_track), []).append(drop_x)
        drawing.box(MET3, drop_x - LINK_WIDTH / 2, min(ys) - 0.165, drop_x + LINK_WIDTH / 2, max(ys) + 0.165, net)

    for channel, net, x, y_via in drops:
        y_track = locate(channel, net, x)
        drawing.via12(x, y_via)
        drawing.via2(x, y_track)
        drawing.box(MET3, x - LINK_WIDTH / 2, min(y_via, y_track) - 0.165, x + LINK_WIDTH / 2,
                    max(y_via, y_track) + 0.165, net)
        points.setdefault((channel, net, y_track), []).append(x)

    # links, ending on a kit-cell pin or a supply rail where one lies in their way
    for net, x, channels in links:
        ys = [locate(channel, net, x) for channel in channels]
        for channel, y_track in zip(channels, ys):
            drawing.via2(x, y_track)
            points.setdefault((channel, net, y_track), []).append(x)
        for pin in [p for p in pins if p[0] == net and abs(p[1] - x) < 0.01]:
            drawing.stack(x, pin[2])
            ys.append(pin[2])
            pins.remove(pin)
        for rail in rails.get(net, []):
            drawing.via2(x, rail)
            drawing.via1(x, rail)
            drawing.box(MET2, x - 0.14, rail - 0.185, x + 0.14, rail + 0.185)
            ys.append(rail)
        drawing.box(MET3, x - LINK_WIDTH / 2, min(ys) - 0.165, x + LINK_WIDTH / 2, max(ys) + 0.165, net)

    # remaining pins drop onto the track of their net in the nearest channel
    for net, x, y in pins:
        channel = "slow_strips" if y > plan["slow_strips"] else "fast_strips"
        y_track = locate(channel, net, x)
        drawing.stack(x, y)
        drawing.via2(x, y_track)
        drawing.box(MET3, x - LINK_WIDTH / 2, min(y, y_track) - 0.165, x + LINK_WIDTH / 2, max(y, y_track) + 0.165)
        points.setdefault((channel, net, y_track), []).append(x)

    # tracks
    extent = {}
    for (channel, net, _), xs in points.items():
        if channel in RING_CHANNELS and re.fullmatch(r"[SF]\d", net):
            for x in xs:
                offset = x - (x // SLICE_PITCH) * SLICE_PITCH
                low, high = extent.get(net[0], (offset, offset))
                extent[net[0]] = (min(low, offset), max(high, offset))
    spans = {}
    for (channel, net, y_track), xs in points.items():
        spans[(channel, net)] = (min(xs) - 0.2, max(xs) + 0.2)
    for first, second in MATCHED_TRACKS:
        for k in STAGE_AT:
            a, b = (first[0], net_name(first[1], k)), (second[0], net_name(second[1], k))
            length = max(spans[a][1] - spans[a][0], spans[b][1] - spans[b][0])
            for key in (a, b):
                spans[key] = (spans[key][0], spans[key][0] + length)

    for (channel, net, y_track), xs in points.items():
        if net in GLOBAL:
            x0, x1 = TAP_START, width
        elif channel in RING_CHANNELS and re.fullmatch(r"[SF]\d", net):
            x0, x1 = ring_track(net, extent[net[0]])
        else:
            x0, x1 = spans[(channel, net)]
        if channel in RING_CHANNELS:
            drawing.box(MET2, x0, y_track - NARROW_TRACK / 2, x1, y_track + NARROW_TRACK / 2, net)
            for x in xs:
                drawing.box(MET2, x - 0.2, y_track - TRACK_WIDTH / 2, x + 0.2, y_track + TRACK_WIDTH / 2)
        else:
            drawing.box(MET2, x0, y_track - TRACK_WIDTH / 2, x1, y_track + TRACK_WIDTH / 2, net)
        if net in ("VDD", "VSS", "VBN", "EN_S", "EN_F") or re.fullmatch(r"FF\d", net):
            drawing.label(MET2, net, min(xs), y_track)
    return drawing, top_cells + STD_HEIGHT + 0.24, width


def ring_track(net, extent):
    """Ring-node track: every node runs two slices and the same local width, so nodes 3 and 6 run on."""
    stage = int(net[1])
    source, target = SLOT[stage], SLOT[(stage + 1) % STAGES]
    x0 = min(source, target) * SLICE_PITCH + extent[0] - 0.2
    x1 = max(source, target) * SLICE_PITCH + extent[1] + 0.2
    if abs(source - target) == 1:
        if min(source, target) == 0:
            x1 += SLICE_PITCH
        else:
            x0 -= SLICE_PITCH
    return x0, x1


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default=str(ROOT / "build" / "gds"), help="output folder")
    args = parser.parse_args()
    out_dir = Path(args.out).resolve()
    out_dir.mkdir(parents=True, exist_ok=True)
    print("drawing the devices and the core")
    drawing, height, width = build(out_dir)
    library = gdstk.Library("sawvern")
    library.add(drawing.cell, *drawing.cell.dependencies(True))
    library.write_gds(str(out_dir / "core.gds"))
    print(f"wrote {out_dir / 'core.gds'}, {width - TAP_START:.1f} x {height:.1f} um")
    for net in ("S3", "F3", "xarb3_LA"):
        lengths = ", ".join(f"met{layer[0] - 67} {drawing.wire.get((net, layer), 0):.1f}" for layer in (MET1, MET2, MET3))
        print(f"{net}: {lengths} um")


if __name__ == "__main__":
    main()
