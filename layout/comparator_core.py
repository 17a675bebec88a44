# ===========================================================================
# comparator_core.py  layout of the comparator core from kit PCells
# ===========================================================================

import sys
from pathlib import Path

import pya
import sg13g2_pycell_lib  # noqa: F401  registers the library SG13_dev

# ---------------------------------------------------------------------------
# Layers and rules, in um
# ---------------------------------------------------------------------------

ACTIVE   = (1, 0)
POLY     = (5, 0)
CONTACT  = (6, 0)
METAL1   = (8, 0)
METAL2   = (10, 0)
VIA1     = (19, 0)
VIA2     = (29, 0)
METAL3   = (30, 0)
NWELL    = (31, 0)
BURIED   = (32, 0)
VIA3     = (49, 0)
METAL4   = (50, 0)
LABEL4   = (50, 25)

CUT      = 0.19   # via size
PAD      = 0.29   # via with its 0.05 endcap all round
WIRE     = 0.20   # Metal2 to Metal4
PITCH    = 0.50   # track pitch in a channel
GAP      = 1.00   # between device actives in a row
MARGIN   = 0.60   # between a row and its channel
SPINE    = 0.60   # pitch of the Metal4 columns

PORTS = ["VDD", "VSS", "GCLK", "EN", "VREF", "FB", "IREF", "DEC", "CLKD"]

# ---------------------------------------------------------------------------
# Devices by row, bottom up
# ---------------------------------------------------------------------------

# name, PCell, w, l, ng, then drain, gate and source (a resistor: its two ends; a tap: its net)
ROWS = [
    # tail units and their reference, with dummies at both ends
    [("ptap",      "ptap1",  0,    0,    0, "VSS"),
     ("dummy",     "nmos",   1.0,  2.0,  1, "VSS",    "VSS",    "VSS"),
     ("pre.m6a",   "nmos",   1.0,  2.0,  1, "ptailc", "nbias",  "VSS"),
     ("pre.m6b",   "nmos",   1.0,  2.0,  1, "ptailc", "nbias",  "VSS"),
     ("pre.m6c",   "nmos",   1.0,  2.0,  1, "ptailc", "nbias",  "VSS"),
     ("pre.m6d",   "nmos",   1.0,  2.0,  1, "ptailc", "nbias",  "VSS"),
     ("bias.m2",   "nmos",   1.0,  2.0,  1, "refc",   "nbias",  "VSS"),
     ("pre.m6e",   "nmos",   1.0,  2.0,  1, "ptailc", "nbias",  "VSS"),
     ("pre.m6f",   "nmos",   1.0,  2.0,  1, "ptailc", "nbias",  "VSS"),
     ("pre.m6g",   "nmos",   1.0,  2.0,  1, "ptailc", "nbias",  "VSS"),
     ("pre.m6h",   "nmos",   1.0,  2.0,  1, "ptailc", "nbias",  "VSS"),
     ("dummy",     "nmos",   1.0,  2.0,  1, "VSS",    "VSS",    "VSS"),
     ("ptap",      "ptap1",  0,    0,    0, "VSS"),
     ("pre.m5",    "nmos",   8.0,  1.0,  4, "ptail",  "ncas",   "ptailc"),
     ("ptap",      "ptap1",  0,    0,    0, "VSS")],

    # input pair ABBA with dummies, then the bias stack
    [("ptap",      "ptap1",  0,    0,    0, "VSS"),
     ("dummy",     "nmos",   2.5,  1.0,  1, "VSS",    "VSS",    "VSS"),
     ("pre.m1a",   "nmos",   2.5,  1.0,  1, "outref", "VREF",   "ptail"),
     ("pre.m2a",   "nmos",   2.5,  1.0,  1, "out",    "FB",     "ptail"),
     ("pre.m2b",   "nmos",   2.5,  1.0,  1, "out",    "FB",     "ptail"),
     ("pre.m1b",   "nmos",   2.5,  1.0,  1, "outref", "VREF",   "ptail"),
     ("dummy",     "nmos",   2.5,  1.0,  1, "VSS",    "VSS",    "VSS"),
     ("ptap",      "ptap1",  0,    0,    0, "VSS"),
     ("bias.mi1",  "nmos",   0.3,  0.13, 1, "enb",    "EN",     "VSS"),
     ("bias.ms",   "nmos",   2.0,  0.13, 1, "IREF",   "EN",     "iin"),
     ("bias.m1",   "nmos",   1.0,  1.0,  1, "iin",    "ncas",   "refc"),
     ("bias.c1",   "nmos",   2.0,  2.0,  1, "VSS",    "nbias",  "VSS"),
     ("bias.m3",   "nmos",   1.0,  2.0,  1, "pgate",  "nbias",  "VSS"),
     ("ptap",      "ptap1",  0,    0,    0, "VSS"),
     ("bias.m6",   "nmos",   0.5,  4.0,  1, "ncas",   "ncas",   "VSS"),
     ("bias.c2",   "nmos",   2.0,  2.0,  1, "VSS",    "ncas",   "VSS"),
     ("bias.m7",   "nmos",   0.3,  0.13, 1, "nbias",  "enb",    "VSS"),
     ("bias.m8",   "nmos",   0.3,  0.13, 1, "ncas",   "enb",    "VSS"),
     ("ptap",      "ptap1",  0,    0,    0, "VSS"),
     ("bias.r1",   "rhigh",  0.5,  17.0, 0, "iin",    "nbias"),
     ("ptap",      "ptap1",  0,    0,    0, "VSS")],

    # mirror load ABBA with dummies, then the bias PMOS
    [("ntap",      "ntap1",  0,    0,    0, "VDD"),
     ("dummy",     "pmos",   2.5,  0.5,  1, "VDD",    "VDD",    "VDD"),
     ("pre.m3a",   "pmos",   2.5,  0.5,  1, "outref", "outref", "VDD"),
     ("pre.m4a",   "pmos",   2.5,  0.5,  1, "out",    "outref", "VDD"),
     ("pre.m4b",   "pmos",   2.5,  0.5,  1, "out",    "outref", "VDD"),
     ("pre.m3b",   "pmos",   2.5,  0.5,  1, "outref", "outref", "VDD"),
     ("dummy",     "pmos",   2.5,  0.5,  1, "VDD",    "VDD",    "VDD"),
     ("ntap",      "ntap1",  0,    0,    0, "VDD"),
     ("bias.mi2",  "pmos",   0.3,  0.13, 1, "enb",    "EN",     "VDD"),
     ("bias.m4",   "pmos",   1.0,  1.0,  1, "pgate",  "pgate",  "VDD"),
     ("bias.m5",   "pmos",   1.0,  1.0,  1, "ncas",   "pgate",  "VDD"),
     ("bias.m9",   "pmos",   0.3,  0.13, 1, "pgate",  "EN",     "VDD"),
     ("ntap",      "ntap1",  0,    0,    0, "VDD")],

    # latch, replica, margin delay and buffer NMOS
    [("ptap",      "ptap1",  0,    0,    0, "VSS"),
     ("latch.m0",  "nmos",   2.0,  0.13, 2, "ltail",  "GCLK",   "VSS"),
     ("latch.m1",  "nmos",   0.4,  0.4,  1, "dp",     "out",    "ltail"),
     ("latch.m2",  "nmos",   0.4,  0.4,  1, "dn",     "outref", "ltail"),
     ("latch.m3",  "nmos",   0.5,  0.13, 1, "outm",   "outp",   "dp"),
     ("latch.m4",  "nmos",   0.5,  0.13, 1, "outp",   "outm",   "dn"),
     ("latch.b2",  "nmos",   0.3,  0.13, 1, "outmb",  "outm",   "VSS"),
     ("latch.b4",  "nmos",   0.3,  0.13, 1, "outpb",  "outp",   "VSS"),
     ("latch.m13", "nmos",   0.3,  0.13, 1, "DEC",    "outpb",  "VSS"),
     ("latch.m14", "nmos",   0.3,  0.13, 1, "DEC",    "decb",   "VSS"),
     ("latch.m17", "nmos",   0.3,  0.13, 1, "decb",   "outmb",  "VSS"),
     ("latch.m18", "nmos",   0.3,  0.13, 1, "decb",   "DEC",    "VSS"),
     ("ptap",      "ptap1",  0,    0,    0, "VSS"),
     ("r0",        "nmos",   2.0,  0.13, 2, "rtail",  "GCLK",   "VSS"),
     ("r1",        "nmos",   0.8,  0.4,  1, "rdp",    "ncas",   "rtail"),
     ("r2",        "nmos",   0.4,  0.4,  1, "rdn",    "ncas",   "rtail"),
     ("r3",        "nmos",   0.5,  0.13, 1, "routm",  "routp",  "rdp"),
     ("r4",        "nmos",   0.5,  0.13, 1, "routp",  "routm",  "rdn"),
     ("d3",        "nmos",   0.5,  0.13, 1, "done",   "routm",  "d0"),
     ("d4",        "nmos",   0.5,  0.13, 1, "d0",     "routp",  "VSS"),
     ("ptap",      "ptap1",  0,    0,    0, "VSS"),
     ("s2",        "nmos",   0.3,  0.13, 1, "slow",   "done",   "sfoot"),
     ("s3a",       "nmos",   1.0,  2.0,  1, "sfoot",  "nbias",  "VSS"),
     ("s3b",       "nmos",   1.0,  2.0,  1, "sfoot",  "nbias",  "VSS"),
     ("s4",        "nmos",   0.6,  0.6,  1, "VSS",    "slow",   "VSS"),
     ("s6",        "nmos",   0.15, 0.5,  1, "slowb",  "slow",   "VSS"),
     ("o2",        "nmos",   0.3,  0.13, 1, "clkdb",  "slowb",  "VSS"),
     ("o4",        "nmos",   0.3,  0.13, 1, "CLKD",   "clkdb",  "VSS"),
     ("ptap",      "ptap1",  0,    0,    0, "VSS")],

    # latch, replica, margin delay and buffer PMOS
    [("ntap",      "ntap1",  0,    0,    0, "VDD"),
     ("latch.m7",  "pmos",   0.3,  0.13, 1, "outm",   "GCLK",   "VDD"),
     ("latch.m9",  "pmos",   0.3,  0.13, 1, "dp",     "GCLK",   "VDD"),
     ("latch.m5",  "pmos",   0.5,  0.13, 1, "outm",   "outp",   "VDD"),
     ("latch.m6",  "pmos",   0.5,  0.13, 1, "outp",   "outm",   "VDD"),
     ("latch.m10", "pmos",   0.3,  0.13, 1, "dn",     "GCLK",   "VDD"),
     ("latch.m8",  "pmos",   0.3,  0.13, 1, "outp",   "GCLK",   "VDD"),
     ("latch.b1",  "pmos",   0.3,  0.13, 1, "outmb",  "outm",   "VDD"),
     ("latch.b3",  "pmos",   0.3,  0.13, 1, "outpb",  "outp",   "VDD"),
     ("latch.m11", "pmos",   1.0,  0.13, 1, "s1",     "outpb",  "VDD"),
     ("latch.m12", "pmos",   1.0,  0.13, 1, "DEC",    "decb",   "s1"),
     ("latch.m15", "pmos",   1.0,  0.13, 1, "s2",     "outmb",  "VDD"),
     ("latch.m16", "pmos",   1.0,  0.13, 1, "decb",   "DEC",    "s2"),
     ("ntap",      "ntap1",  0,    0,    0, "VDD"),
     ("r5",        "pmos",   0.5,  0.13, 1, "routm",  "routp",  "VDD"),
     ("r6",        "pmos",   0.5,  0.13, 1, "routp",  "routm",  "VDD"),
     ("r7",        "pmos",   0.3,  0.13, 1, "routm",  "GCLK",   "VDD"),
     ("r8",        "pmos",   0.3,  0.13, 1, "routp",  "GCLK",   "VDD"),
     ("r9",        "pmos",   0.3,  0.13, 1, "rdp",    "GCLK",   "VDD"),
     ("r10",       "pmos",   0.3,  0.13, 1, "rdn",    "GCLK",   "VDD"),
     ("d1",        "pmos",   0.5,  0.13, 1, "done",   "routm",  "VDD"),
     ("d2",        "pmos",   0.5,  0.13, 1, "done",   "routp",  "VDD"),
     ("ntap",      "ntap1",  0,    0,    0, "VDD"),
     ("s1",        "pmos",   0.3,  0.13, 1, "slow",   "done",   "VDD"),
     ("s5",        "pmos",   0.3,  0.5,  1, "slowb",  "slow",   "VDD"),
     ("o1",        "pmos",   0.6,  0.13, 1, "clkdb",  "slowb",  "VDD"),
     ("o3",        "pmos",   0.6,  0.13, 1, "CLKD",   "clkdb",  "VDD"),
     ("ntap",      "ntap1",  0,    0,    0, "VDD")],
]


# ---------------------------------------------------------------------------
# Drawing helpers
# ---------------------------------------------------------------------------

class Block:
    def __init__(self, layout, cell):
        self.layout, self.cell = layout, cell
        self.variants = {}

    def box(self, layer, left, bottom, right, top):
        shape = pya.DBox(min(left, right), min(bottom, top), max(left, right), max(bottom, top))
        self.cell.shapes(self.layout.layer(*layer)).insert(shape)

    def square(self, layer, x, y, size):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def pcell(self, name, parameters):
        # Each variant is made once, so the kit's code runs one PCell at a time.
        key = (name, tuple(sorted(parameters.items())))
        if key not in self.variants:
            self.variants[key] = self.layout.create_cell(name, "SG13_dev", parameters)
        return self.variants[key]

    def place(self, cell, x, y, rotation=0):
        transform = pya.DCplxTrans(1, rotation, False, x, y)
        self.cell.insert(pya.DCellInstArray(cell.cell_index(), transform))
        return transform


def shapes_of(cell, layer):
    region = pya.Region(cell.begin_shapes_rec(cell.layout().layer(*layer)))
    return [box.to_dtype(cell.layout().dbu) for box in (polygon.bbox() for polygon in region.merged().each())]


def size_text(value):
    return f"{value:.4g}u"


# ---------------------------------------------------------------------------
# Devices
# ---------------------------------------------------------------------------

class Placed:
    """A device in its row: its extent and the terminals that reach the channel above."""

    def __init__(self, name, extent, terminals, pmos=False, tap=None):
        self.name, self.extent, self.terminals, self.pmos, self.tap = name, extent, terminals, pmos, tap


def place_mos(block, entry, x, base):
    name, kind, width, length, fingers, drain, gate, source = entry
    cell = block.pcell(kind, {"w": size_text(width), "l": size_text(length), "ng": str(fingers)})
    active = shapes_of(cell, ACTIVE)
    left, bottom = min(box.left for box in active), min(box.bottom for box in active)
    offset_x, offset_y = x - left, base - bottom
    block.place(cell, offset_x, offset_y)

    active_top = max(box.top for box in active) + offset_y
    right = max(box.right for box in active) + offset_x
    strips = sorted({round((box.left + box.right) / 2, 3) for box in shapes_of(cell, METAL1)})
    fingers_x = [(box.left + offset_x, box.right + offset_x) for box in shapes_of(cell, POLY)]
    poly_top = max(box.top for box in shapes_of(cell, POLY)) + offset_y
    middle = (base + active_top) / 2

    # source and drain strips, alternating from the left
    terminals = []
    for index, strip in enumerate(strips):
        strip_x = strip + offset_x
        block.box(METAL1, strip_x - 0.13, middle - 0.21, strip_x + 0.13, middle + 0.21)
        block.square(VIA1, strip_x, middle, CUT)
        terminals.append((source if index % 2 == 0 else drain, strip_x, middle))

    # gate fingers joined above the active, contact to the left
    bar_bottom = max(active_top + 0.18, poly_top)
    bar_top = bar_bottom + 0.30
    gate_x = x - 0.40
    for finger_left, finger_right in fingers_x:
        block.box(POLY, finger_left, poly_top - 0.01, finger_right, bar_top)
    block.box(POLY, gate_x - 0.15, bar_bottom, max(right for _, right in fingers_x), bar_top)
    contact_y = (bar_bottom + bar_top) / 2
    block.square(CONTACT, gate_x, contact_y, 0.16)
    pad_top = bar_bottom + 0.60
    block.box(METAL1, gate_x - PAD / 2, bar_bottom, gate_x + PAD / 2, pad_top)
    block.square(VIA1, gate_x, pad_top - PAD / 2, CUT)
    terminals.append((gate, gate_x, pad_top - PAD / 2))

    extent = pya.DBox(gate_x - 0.15, base, right, pad_top)
    return Placed(name, extent, terminals, pmos=kind == "pmos")


def place_resistor(block, entry, x, base):
    name, kind, width, length, _, first, second = entry
    cell = block.pcell(kind, {"w": size_text(width), "l": size_text(length), "b": "0"})
    outline = cell.dbbox()

    # Turned to lie along the row: the PCell's length runs up.
    transform = pya.DCplxTrans(1, 270, False, 0, 0)
    turned = outline.transformed(transform)
    transform = pya.DCplxTrans(x - turned.left, base - turned.bottom) * transform
    block.cell.insert(pya.DCellInstArray(cell.cell_index(), transform))
    pads = sorted((box.transformed(transform) for box in shapes_of(cell, METAL1)), key=lambda box: box.left)
    terminals = []
    for net, pad in zip((first, second), pads):
        centre = pad.center()
        block.square(VIA1, centre.x, centre.y, CUT)
        terminals.append((net, centre.x, centre.y))
    return Placed(name, outline.transformed(transform), terminals)


def place_tap(block, entry, x, base):
    name, kind, _, _, _, net = entry
    parameters = {"w": "1u", "l": "1u"} if kind == "ntap1" else {}
    cell = block.pcell(kind, parameters)
    active = shapes_of(cell, ACTIVE)[0]
    block.place(cell, x - active.left, base - active.bottom)
    centre = active.moved(x - active.left, base - active.bottom).center()
    block.square(VIA1, centre.x, centre.y, CUT)
    extent = active.moved(x - active.left, base - active.bottom)
    return Placed(name, extent, [(net, centre.x, centre.y)], tap=kind)


def place_row(block, entries, base):
    placed, x = [], 0.0
    for entry in entries:
        kind = entry[1]
        if kind in ("nmos", "pmos"):
            x += 0.55  # room for the gate contact on the left
            one = place_mos(block, entry, x, base)
        elif kind == "rhigh":
            x += 0.40
            one = place_resistor(block, entry, x, base)
        else:
            one = place_tap(block, entry, x, base)
        placed.append(one)
        x = one.extent.right + GAP
    return placed


def draw_well(block, placed):
    """One NWell over a PMOS row, holding its taps."""
    shapes = [one.extent for one in placed if one.pmos or one.tap == "ntap1"]
    if not shapes:
        return
    left = min(box.left for box in shapes) - 0.31
    right = max(box.right for box in shapes) + 0.31
    bottom = min(box.bottom for box in shapes) - 0.31
    top = max(box.top for box in shapes) + 0.31
    block.box(NWELL, left, bottom, right, top)

    # The kit's ntap1 draws a buried layer, and the deck makes one under a well over
    # 3 um wide (NBL.a). A strip through each tap joins the two without slivers; one
    # over the whole well would make Magic see the PMOS as PNPs.
    generated = pya.DBox(left, bottom, right, top).enlarged(-1.0, -1.0)
    if generated.empty() or generated.width() <= 0 or generated.height() <= 0:
        return
    for one in placed:
        if one.tap == "ntap1":
            own = one.extent.enlarged(0.24, 0.24)
            if own.overlaps(generated.enlarged(1.0, 1.0)):
                block.box(BURIED, own.left, min(own.bottom, generated.bottom), own.right, max(own.top, generated.top))


# ---------------------------------------------------------------------------
# Channels and columns
# ---------------------------------------------------------------------------

def row_pins(entries):
    """Pin x positions and height of a row, from a trial placement."""
    layout = pya.Layout()
    layout.dbu = 0.001
    trial = Block(layout, layout.create_cell("trial"))
    placed = place_row(trial, entries, 0.0)
    pins = {}
    for one in placed:
        for net, x, _ in one.terminals:
            pins.setdefault(net, []).append(x)
    return pins, max(one.extent.top for one in placed)


def place_columns(wanted):
    """Each column as near the middle of its pins as a free slot allows."""
    taken, columns = [], {}
    for net, (x, low, high) in sorted(wanted.items(), key=lambda item: (item[1][1] - item[1][2], item[0])):
        slot = round(x / SPINE) * SPINE
        for step in range(1000):
            trial = slot + (step + 1) // 2 * SPINE * (1 if step % 2 else -1)
            if all(abs(trial - other) > SPINE - 1e-6 or high < other_low or low > other_high
                   for other, other_low, other_high in taken):
                break
        taken.append((trial, low, high))
        columns[net] = trial
    return columns


def pack_tracks(spans):
    """Left-edge packing: nets whose spans stay apart share a track."""
    ends, track_of = [], {}
    for net, (left, right) in sorted(spans.items(), key=lambda item: (item[1][0], item[0])):
        for index, end in enumerate(ends):
            if end + PITCH + PAD <= left:
                ends[index], track_of[net] = right, index
                break
        else:
            ends.append(right)
            track_of[net] = len(ends) - 1
    return track_of, len(ends)


def draw(target):
    layout = pya.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("comparator_core")
    block = Block(layout, top)

    # pins of every row, and the nets that leave their row
    trials = [row_pins(entries) for entries in ROWS]
    rows_of = {}
    for index, (pins, _) in enumerate(trials):
        for net in pins:
            rows_of.setdefault(net, []).append(index)
    wanted = {}
    for net, indices in rows_of.items():
        if len(indices) > 1 or net in PORTS:
            places = sorted(x for index in indices for x in trials[index][0][net])
            wanted[net] = (places[len(places) // 2], min(indices), max(indices))
    columns = place_columns(wanted)

    # channel of each row: a net's track runs from its first pin to its last, or to its column
    base, channels = 0.0, []
    for index, (entries, (pins, height)) in enumerate(zip(ROWS, trials)):
        spans = {}
        for net, places in pins.items():
            ends = places + ([columns[net]] if net in columns else [])
            left = min(ends)
            spans[net] = (left, max(max(ends), left + 1.0))
        track_of, count = pack_tracks(spans)
        placed = place_row(block, entries, base)
        draw_well(block, placed)
        first_track = base + height + MARGIN + WIRE / 2
        tracks = {net: first_track + track * PITCH for net, track in track_of.items()}
        channels.append((placed, tracks, spans))
        base = first_track + (count - 1) * PITCH + WIRE / 2 + MARGIN + 0.4

    # drops to the tracks, tracks to the columns
    for placed, tracks, spans in channels:
        for one in placed:
            for net, x, y in one.terminals:
                block.box(METAL2, x - WIRE / 2, y - PAD / 2, x + WIRE / 2, tracks[net] + PAD / 2)
                block.square(VIA2, x, tracks[net], CUT)
        for net, (left, right) in spans.items():
            block.box(METAL3, left - PAD / 2, tracks[net] - WIRE / 2, right + PAD / 2, tracks[net] + WIRE / 2)
            if net in columns:
                block.square(VIA3, columns[net], tracks[net], CUT)

    for net, x in columns.items():
        levels = [channels[index][1][net] for index in rows_of[net]]
        bottom, top_y = min(levels), max(max(levels), min(levels) + 1.0)
        block.box(METAL4, x - WIRE / 2, bottom - PAD / 2, x + WIRE / 2, top_y + PAD / 2)
        if net in PORTS:
            top.shapes(layout.layer(*LABEL4)).insert(pya.DText(net, x, top_y))

    options = pya.SaveLayoutOptions()
    options.write_context_info = False
    Path(target).parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(target), options)
    box = top.dbbox()
    print(f"comparator_core: {box.width():.2f} um x {box.height():.2f} um")


if __name__ == "__main__":
    draw(sys.argv[1] if len(sys.argv) > 1 else "build/layout/comparator_core.gds")
