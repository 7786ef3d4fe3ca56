#!/usr/bin/env python3
"""Vernier core layout"""

import argparse
import functools
import math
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
# A slice of ten columns is 23 kit-cell sites wide, so the rows of kit cells run on unbroken.
COLUMNS = 10
SLICE_PITCH = 23 * 0.46
COLUMN_PITCH = SLICE_PITCH / COLUMNS     # widest device, L 0.2, plus 0.27 um diffusion spacing
TAP_GAP = 0.15              # row implant to tap implant
TAP_START = -1.0            # tap strips start left of the core, where their contact pads are

# slices hold stages in folded order, so every ring node spans two slices, nodes 3 and 6 one
STAGE_AT = [0, 6, 1, 5, 2, 4, 3]
SLOT = {stage: slot for slot, stage in enumerate(STAGE_AT)}
STAGES = 7
# columns of the slow ring's n row that the footer parts take, in order
FOOTER_COLUMNS = [0, 5, 6, 7, 8, 9]


# device sizes from the schematic

@functools.cache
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

    # the footer is drawn in parts no wider than the stage NMOS, to keep its row as low as the fast ring's
    kind, w, length = sizes[("ring_slow_stage", "xnf")]
    parts = footer_parts(sizes)
    if parts > len(FOOTER_COLUMNS):
        sys.exit(f"a footer of {w} um needs {parts} parts, and a slice has room for {len(FOOTER_COLUMNS)}")
    sizes[("ring_slow_stage", "xnf_part")] = (kind, round(w / parts, 3), length)
    return sizes


def footer_parts(sizes):
    _, footer, _ = sizes[("ring_slow_stage", "xnf")]
    _, stage, _ = sizes[("ring_slow_stage", "xna")]
    return math.ceil(round(footer / stage, 6))


# row templates: column, (subckt, device), gate net, left strip net, right strip net
# The fast half is the slow half turned about the slice centre and the middle of the core, and
# the arbiter's B half mirrors its A half. A ring node's drains are wired by a met3 drop through
# the rows (DRAIN), and the tap buffer's output stage takes its gate from a met3 link on its
# gate pads (PAD) instead of a stub.

DRAIN = "drain"
PAD = "pad"


def enable(k, ring):
    return ("EN_S" if ring == "S" else "EN_F") if k == 0 else "VDD"


def mirror_row(entries):
    """The fast ring's row from the slow ring's: columns turned about the slice centre."""
    turned = []
    for column, device, gate, left, right in entries:
        turned.append((COLUMNS - 1 - column, device, gate, right, left))
    return sorted(turned)


def ring_p_row(k, ring):
    prev = (k - 1) % STAGES
    stage, tap = ("ring_slow_stage", "s") if ring == "S" else ("ring_fast_stage", "f")
    entries = [
        (1, ("tapbuf", "xp1"), f"{ring}{k}", "VDD", f"xtap_{tap}_mid"),
        (2, (stage, "xpa"), f"{ring}{prev}", "VDD", DRAIN),
        (3, (stage, "xpb"), enable(k, ring), DRAIN, "VDD"),
        (4, ("tapbuf", "xp2"), PAD, "AS" if ring == "S" else "AF", "VDD"),
    ]
    return entries if ring == "S" else mirror_row(entries)


def slow_n_row(k):
    prev = (k - 1) % STAGES
    entries = [
        (1, ("tapbuf", "xn1"), f"S{k}", "VSS", "xtap_s_mid"),
        (2, ("ring_slow_stage", "xna"), f"S{prev}", "xslow_mid", DRAIN),
        (3, ("ring_slow_stage", "xnb"), enable(k, "S"), "xslow_mid", "xslow_foot"),
        (4, ("tapbuf", "xn2"), PAD, "AS", "VSS"),
    ]

    # footer parts in the free columns, the foot strip on alternate sides
    for number, column in enumerate(FOOTER_COLUMNS[:footer_parts(schematic_sizes())]):
        strips = ("VSS", "xslow_foot") if number % 2 == 0 else ("xslow_foot", "VSS")
        entries.append((column, ("ring_slow_stage", "xnf_part"), "VBN", *strips))
    return sorted(entries)


def fast_n_row(k):
    prev = (k - 1) % STAGES
    return mirror_row([
        (1, ("tapbuf", "xn1"), f"F{k}", "VSS", "xtap_f_mid"),
        (2, ("ring_fast_stage", "xna"), f"F{prev}", "xfast_mid", DRAIN),
        (3, ("ring_fast_stage", "xnb"), enable(k, "F"), "xfast_mid", "VSS"),
        (4, ("tapbuf", "xn2"), PAD, "AF", "VSS"),
    ])


def arbiter_row(kind):
    """Both halves of the arbiter in one row, the B half mirrored about the slice centre."""
    # The input pair sits in column 2, under the ring node's drop, with its supply strip right
    # beneath the drop, so that the drop runs over no latch or grant strip.
    rows = []
    for side in "AB":
        own, other = ("A", "B") if side == "A" else ("B", "A")
        half = side.lower()
        ring = "S" if side == "A" else "F"
        first = "SF" if side == "A" else "FF"
        latch, cross = f"L{own}", f"L{other}"
        grant, grant_bar = f"G{own}", f"G{own}B"
        if kind == "p":
            entries = [
                (0, ("arbiter", f"xmb{half}2_p"), grant_bar, first, "VDD"),
                (1, ("arbiter", f"xmb{half}1_p"), grant, "VDD", grant_bar),
                (2, ("arbiter", f"xmp{half}_in"), ring, latch, "VDD"),
                (3, ("arbiter", f"xmp{half}_x"), cross, "VDD", latch),
                (4, ("arbiter", f"xmf{half}_p"), latch, grant, cross),
            ]
        else:
            entries = [
                (0, ("arbiter", f"xmb{half}2_n"), grant_bar, first, "VSS"),
                (1, ("arbiter", f"xmb{half}1_n"), grant, "VSS", grant_bar),
                (2, ("arbiter", f"xmn{half}_in"), ring, f"M{own}", "VSS"),
                (3, ("arbiter", f"xmn{half}_x"), cross, f"M{own}", latch),
                (4, ("arbiter", f"xmf{half}_n"), latch, grant, "VSS"),
            ]
        rows += entries if side == "A" else mirror_row(entries)
    return sorted(rows)


def ring_gate(k, name):
    return f"S{k}" if name == "S" else f"F{k}" if name == "F" else name


# rows from bottom to top: name, template, kind, gate side, channel of the strips, channel of the gates
ROWS = [
    ("fast_p", lambda k: ring_p_row(k, "F"), "p", "top", "fast_strips", "fast_gates"),
    ("fast_n", fast_n_row, "n", "bottom", "fast_mid", "fast_gates"),
    ("arbiter_n", lambda k: arbiter_row("n"), "n", "top", "fast_mid", "arbiter_gates"),
    ("arbiter_p", lambda k: arbiter_row("p"), "p", "bottom", "slow_mid", "arbiter_gates"),
    ("slow_n", slow_n_row, "n", "top", "slow_mid", "slow_gates"),
    ("slow_p", lambda k: ring_p_row(k, "S"), "p", "bottom", "slow_strips", "slow_gates"),
]
ORDER = ["fast_strips", "fast_p", "fast_gates", "fast_n", "fast_mid", "arbiter_n", "arbiter_gates",
         "arbiter_p", "slow_mid", "slow_n", "slow_gates", "slow_p", "slow_strips"]
# rows drawn as high as their partner, so that both rings' drops to the arbiter match
ROW_PARTNERS = [("arbiter_n", "arbiter_p"), ("fast_n", "slow_n"), ("fast_p", "slow_p")]

# tracks, bottom up; a tuple is nets of the two halves that share a track side by side
# Rows on either side of a channel keep their tracks on their own side, so that stubs from
# opposite rows never meet. Ring nodes whose tracks never overlap share a track, and nodes that
# follow each other in the ring are kept apart by the supplies. EN_S shares the track of S1,
# whose node never reaches slice 0. Each ring's nets keep the same order from their row, and the
# fast ring's channel holds two unused tracks so that it is as high as the slow one and both
# rings' drops to the arbiter have the same length. The latch nets take the tracks next to the
# arbiter rows, and each ring node lands on the arbiter track on its own side, so that neither drop
# runs through the arbiter's gate channel.
SLOW_RING = ["VBN", "VDD", ("S0", "S2"), "VSS", ("S5", "S3"), "S1", ("S6", "S4")]
CHANNELS = {
    "slow_strips": ["VDD", "xtap_s_mid", "AS", "SF"],
    "slow_gates": SLOW_RING,
    "slow_mid": ["LA", "LB", ("GA", "GB"), ("GAB", "GBB"), ("SF", "FF"), "VDD",
                 "VSS", "AS", "xtap_s_mid", "xslow_mid", "xslow_foot"],
    "arbiter_gates": ["F", ("GAB", "GBB"), ("GA", "GB"), "LA", "LB", "S"],
    "fast_mid": [None, "xfast_mid", "xtap_f_mid", "AF", "VSS", None, ("SF", "FF"), ("GAB", "GBB"), ("GA", "GB"),
                 ("MA", "MB"), ("LA", "LB")],
    "fast_gates": [tuple(name.replace("S", "F") for name in entry) if isinstance(entry, tuple)
                   else entry.replace("S", "F") if re.fullmatch(r"S\d", entry) else
                   {"VBN": None}.get(entry, entry) for entry in reversed(SLOW_RING)],
    "fast_strips": ["SF" if False else None, "AF", "xtap_f_mid", "VDD"],
}
SHARED_TRACK = {("slow_gates", "EN_S"): "S1", ("fast_gates", "EN_F"): "F1"}
RING_CHANNELS = {"slow_gates", "fast_gates"}


def column_x(column):
    return (column + 0.5) * COLUMN_PITCH


def turned(x):
    return SLICE_PITCH - x


# met3 links from the slice's left edge: net, x, channels; the fast half's are turned about the centre
# The drop of a ring node runs from its PMOS drain through the rows to the arbiter's inputs. The
# latch and grant links sit in the middle of the slice, as far from both drops as the pitch allows,
# with a VSS shield between each drop and them.
DROP_X = column_x(2) + 0.245
SLOW_LINKS = [
    ("VSS", 0.315, ["slow_mid", "slow_gates", "fast_mid", "fast_gates"]),
    ("SF", 0.945, ["slow_strips", "slow_mid", "fast_mid"]),
    ("AS", 0.46 + 1.38 + 0.2625, ["slow_strips", "slow_mid"]),
    ("GAB", 0.945 + 0.63, ["slow_mid", "arbiter_gates", "fast_mid"]),
    ("GA", SLICE_PITCH / 2 - 0.315, ["slow_mid", "arbiter_gates", "fast_mid"]),
    ("LA", SLICE_PITCH / 2 - 0.945, ["slow_mid", "arbiter_gates", "fast_mid"]),
    ("xtap_s_mid", column_x(4), ["slow_strips", "slow_mid"]),
]
SHIELD_X = SLICE_PITCH / 2 - 1.575
FAST_LINKS = {"VSS": "VDD", "SF": "FF", "AS": "AF", "GAB": "GBB", "GA": "GB", "LA": "LB", "xtap_s_mid": "xtap_f_mid"}
FAST_CHANNELS = {"slow_strips": "fast_strips", "slow_gates": "fast_gates", "slow_mid": "fast_mid",
                 "fast_mid": "slow_mid", "fast_gates": "slow_gates", "arbiter_gates": "arbiter_gates"}


def shield(x):
    """Whether a link at this x is a drop shield, which stays between the arbiter's channels."""
    offset = x - (x // SLICE_PITCH) * SLICE_PITCH
    return any(abs(offset - place) < 0.01 for place in (SHIELD_X, turned(SHIELD_X)))


def slice_links():
    """Every met3 link of a slice: generic net, x, channels."""
    links = []
    for net, x, channels in SLOW_LINKS:
        links.append((net, x, channels))
        fast = FAST_LINKS[net]
        fast_channels = [FAST_CHANNELS[channel] for channel in channels]
        if fast == "FF":
            fast_channels = ["slow_mid", "fast_mid"]
        if fast == "VDD":
            fast_channels = ["slow_strips", "slow_gates", "slow_mid", "fast_gates", "fast_strips"]
        links.append((fast, turned(x), fast_channels))

    # shield the drops
    for x in (SHIELD_X, turned(SHIELD_X)):
        links.append(("VSS", x, ["slow_mid", "fast_mid"]))
    return links


# kit cells from the slice's left edge, 23 sites: cell, net on A, net on the output (labelled when a port)
SLOW_CELLS = [("tapvpwrvgnd_1", None, None), ("inv_1", "SF", "SFL"), ("buf_2", "AS", "CS"), ("buf_2", "AS", "TS"),
              ("tapvpwrvgnd_1", None, None)] + [("fill_1", None, None)] * 9 + [("tapvpwrvgnd_1", None, None)]
FAST_CELLS = [("tapvpwrvgnd_1", None, None)] + [("fill_1", None, None)] * 3 + [
    ("buf_2", "AF", "CF"), ("buf_2", "AF", "TF"), ("tapvpwrvgnd_1", None, None)] + [
    ("fill_1", None, None)] * 9 + [("tapvpwrvgnd_1", None, None)]
CELL_WIDTH = {"tapvpwrvgnd_1": 0.46, "buf_2": 1.84, "inv_1": 1.38, "fill_1": 0.46}
CELL_PINS = {"buf_2": ((0.2625, 1.17), (1.1875, 2.0)), "inv_1": ((0.485, 1.195), (0.885, 2.0))}
PORTS_OUT = {f"TS{k}" for k in range(STAGES)} | {f"TF{k}" for k in range(STAGES)} | {"CS0", "CF0"}

GLOBAL = {"VSS", "VDD", "VBN"}
LOCAL = {"S", "F", "AS", "AF", "SF", "FF", "TS", "TF", "CS", "CF", "SFL"}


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
    def row_height(name):
        template, kind, gate, _, _ = rows[name]
        parts = [variant(gate, device) for _, device, _, _, _ in template(1)]
        height = max(max(part.top - part.bottom, part.implant_box[3] - part.implant_box[1]) for part in parts)
        return height + TAP_GAP + 0.125 * 2 + 0.17 + 0.18

    heights = {name: row_height(name) for name in rows}
    for first, second in ROW_PARTNERS:
        heights[first] = heights[second] = max(heights[first], heights[second])
    plan = {}
    bottom_cells = STD_HEIGHT + 0.24
    y = bottom_cells + 0.5
    for name in ORDER:
        if name in CHANNELS:
            plan[name] = snap(y)
            y += channel_height(name)
            continue
        plan[name] = (snap(y), snap(y + heights[name]))
        y += heights[name]
    top_cells = snap(y + 0.5)
    rails = {"VSS": [snap(bottom_cells), top_cells],
             "VDD": [snap(bottom_cells - STD_HEIGHT), snap(top_cells + STD_HEIGHT)]}

    def track_y(channel, number):
        return plan[channel] + CHANNEL_MARGIN + number * TRACK_PITCH

    drawing = Drawing("core")
    kit_cells = gdstk.read_rawcells(str(KIT_GDS))
    stubs = []       # (channel, net, x, y at the device, direction to the track)
    drains = {}      # (net, slot) -> [(x, y, kind)] ring-node drain landings
    links = []       # (net, x, channels)
    pins = []        # (net, x, y) kit-cell inputs, landed on by an mcon stack
    pads = []        # (net, x, y) gate pads, landed on by a via stack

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
                if gate_net == PAD:
                    mid = "xtap_s_mid" if name.startswith("slow") else "xtap_f_mid"
                    # the via sits a little off the pad, away from the strips
                    pads.append((net_name(mid, k), x, snap(y_dev + (pad[0][1] + pad[1][1]) / 2 + 0.05 * toward_gate)))
                else:
                    stubs.append((gate_channel, net_name(ring_gate(k, gate_net), k), x,
                                  y_dev + (pad[0][1] if gate == "top" else pad[1][1]), toward_gate))
                for strip, net in zip(part.strips, (left_net, right_net)):
                    strip_x = x + (strip[0][0] + strip[1][0]) / 2
                    outer_end = y_dev + (strip[0][1] if gate == "top" else strip[1][1])
                    inner_end = y_dev + (strip[1][1] if gate == "top" else strip[0][1])
                    if net == DRAIN:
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

    # kit cells, the fast ring's row turned about the slice centre
    for slot, k in enumerate(STAGE_AT):
        left = slot * SLICE_PITCH
        for cells, base, turn in ((SLOW_CELLS, top_cells, 1), (FAST_CELLS, bottom_cells, -1)):
            position = 0.0
            for cell_name, input_net, output_net in cells:
                cell = kit_cells[f"sky130_fd_sc_hd__{cell_name}"]
                if turn > 0:
                    drawing.cell.add(gdstk.Reference(cell, (left + position, base)))
                    origin = left + position
                else:
                    origin = left + SLICE_PITCH - position
                    drawing.cell.add(gdstk.Reference(cell, (origin, base), rotation=3.141592653589793))
                if input_net is not None:
                    (in_x, in_y), (out_x, out_y) = CELL_PINS[cell_name]
                    pins.append((net_name(input_net, k), snap(origin + turn * in_x), snap(base + turn * in_y)))
                    output = net_name(output_net, k)
                    if output in PORTS_OUT:
                        x_out, y_out = snap(origin + turn * out_x), snap(base + turn * out_y)
                        drawing.square(MCON, x_out, y_out, 0.17)
                        drawing.box(MET1, x_out - 0.13, y_out - 0.17, x_out + 0.13, y_out + 0.17)
                        drawing.label(MET1, output, x_out, y_out)
                position += CELL_WIDTH[cell_name]

        # links
        for net, offset, channels in slice_links():
            links.append((net_name(net, k), snap(left + offset), channels))

    # one well under each row of kit cells, so that the rows of neighbouring slices merge
    for base, sign in ((top_cells, 1), (bottom_cells, -1)):
        drawing.box(NWELL, -0.19, base + sign * 1.305, width + 0.19, base + sign * 2.91)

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

    # ring-node drains: the two p strips joined at their outer ends, a met3 drop through the n strip
    # and on to the arbiter's inputs
    for (net, slot), landing in drains.items():
        channel = "slow_gates" if net[0] == "S" else "fast_gates"
        xs = [x for x, _, _ in landing]
        drop_x = max(set(xs), key=xs.count)
        p_strips = [item for item in landing if abs(item[0] - drop_x) > 0.01]
        for x, _, outer_end in p_strips:
            partner = [item for item in landing if abs(item[0] - drop_x) < 0.01 and
                       abs(item[2] - outer_end) < 1.0]
            y_bar = partner[0][2] if partner else outer_end
            drawing.box(MET1, min(x, drop_x) - 0.13, y_bar - 0.13, max(x, drop_x) + 0.13, y_bar + 0.13, net)
        ys = []
        for x, y_via, _ in landing:
            if abs(x - drop_x) < 0.01:
                drawing.via12(x, y_via)
                ys.append(y_via)
        for landing_channel in (channel, "arbiter_gates"):
            y_track = locate(landing_channel, net, drop_x)
            drawing.via2(drop_x, y_track)
            points.setdefault((landing_channel, net, y_track), []).append(drop_x)
            ys.append(y_track)
        drawing.box(MET3, drop_x - LINK_WIDTH / 2, min(ys) - 0.165, drop_x + LINK_WIDTH / 2, max(ys) + 0.165, net)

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
        for pad in [p for p in pads if p[0] == net and abs(p[1] - x) < 0.01]:
            drawing.via12(x, pad[2])
            ys.append(pad[2])
        for rail in [] if shield(x) else rails.get(net, []):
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
    for (channel, net, y_track), xs in points.items():
        if net in GLOBAL:
            x0, x1 = TAP_START, width
        elif channel in RING_CHANNELS and re.fullmatch(r"[SF]\d", net):
            x0, x1 = ring_track(net, extent[net[0]])
        else:
            x0, x1 = min(xs) - 0.2, max(xs) + 0.2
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
    for net in ("S3", "F3", "xarb3_LA", "xarb3_LB"):
        lengths = ", ".join(f"met{layer[0] - 67} {drawing.wire.get((net, layer), 0):.1f}" for layer in (MET1, MET2, MET3))
        print(f"{net}: {lengths} um")


if __name__ == "__main__":
    main()
