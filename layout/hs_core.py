#!/usr/bin/env python3
"""Layout of the high-side driver core (hs_core) and its pieces, drawn with klayout.db."""

import argparse
import math
import os
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

# GDS layer and datatype of every drawn layer
LAYERS = {
    "nwell": (64, 20),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "poly_resistor": (66, 13),
    "licon": (66, 44),
    "li": (67, 20),
    "mcon": (67, 44),
    "met1": (68, 20),
    "via1": (68, 44),
    "met2": (69, 20),
    "via2": (69, 44),
    "met3": (70, 20),
    "via3": (70, 44),
    "met4": (71, 20),
    "capm": (89, 44),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "npc": (95, 20),
    "hvi": (75, 20),
    "hvntm": (125, 20),
    "rpm": (86, 20),
}
LABELS = {"li": (67, 5), "met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5)}


@dataclass(frozen=True)
class Device:
    model: str
    w: object
    l: object
    m: object = 1
    nf: int = 1


# Sizes of hs_segments and triode_detector, named as in the schematic. A tuple holds one value a bit.
SIZES = {
    # normal-charge sinks, their slew and their drop-out
    "XMREF": Device("nfet_01v8", 1, 1),
    "XMN": Device("nfet_01v8", 16, 1, m=(1, 2, 4, 8, 16)),
    "XMNC": Device("nfet_g5v0d10v5", 80, 0.5, m=(1, 2, 4, 8, 16), nf=2),
    "XRN": Device("res_high_po", 1, 3),
    "XCM": Device("cap_mim_m3_1", 24, 24),
    "XRM": Device("res_high_po", 1, (3, 3, 3, 2.8, 1.5)),
    "XCN": Device("cap_mim_m3_1", 24, (22, 18, 11, 1, 1)),
    "XMOP": Device("pfet_01v8", 1, 0.15),
    "XMON": Device("nfet_01v8", 0.5, 0.15),
    "XMOF": Device("nfet_01v8", 0.5, 0.15),

    # coarse pre-charge
    "XMPB1": Device("nfet_01v8", 4, 1),
    "XMPB2": Device("pfet_01v8", 4, 1),
    "XMPB3": Device("pfet_01v8", 4, 1),
    "XMPREF": Device("nfet_01v8", 1, 1),
    "XMP": Device("nfet_01v8", 8, 1, m=(4, 8, 16, 32)),
    "XMPC": Device("nfet_g5v0d10v5", 20, 0.5, m=(4, 8, 16, 32)),
    "XRP": Device("res_high_po", 1, 1),
    "XCP": Device("cap_mim_m3_1", 20, (24, 22, 19, 12)),
    "XMTHL": Device("pfet_g5v0d10v5", 1000, 0.5, nf=50),
    "XRTHR": Device("res_high_po", 0.35, 10.8),

    # throttle replicas
    "XMRA": Device("nfet_01v8", 4, 1),
    "XMRAC": Device("nfet_g5v0d10v5", 4, 0.5),
    "XMR3": Device("pfet_g5v0d10v5", 10, 1),
    "XMR1": Device("pfet_g5v0d10v5", 20, 0.5),
    "XMR2": Device("pfet_g5v0d10v5", 200, 0.5, nf=10),
    "XMRB": Device("nfet_01v8", 1, 1),
    "XMRBC": Device("nfet_g5v0d10v5", 2, 0.5),
    "XCR1": Device("cap_mim_m3_1", 60, 60),
    "XCR1B": Device("cap_mim_m3_1", 60, 60),
    "XMR6": Device("pfet_g5v0d10v5", 2, 0.5),
    "XMRC": Device("nfet_01v8", 22, 1),
    "XMRCC": Device("nfet_g5v0d10v5", 20, 0.5),
    "XMR4": Device("pfet_g5v0d10v5", 5, 1),
    "XMR5": Device("nfet_g5v0d10v5", 8, 0.5),
    "XCR2": Device("cap_mim_m3_1", 40, 40),

    # valley copy, switch-current sense and fine approach
    "XMV": Device("pfet_g5v0d10v5", 5, 0.5),
    "XMV2": Device("pfet_g5v0d10v5", 5, 0.5),
    "XMHS": Device("pfet_g5v0d10v5", 8, 0.5),
    "XMHE": Device("nfet_g5v0d10v5", 10, 0.5),
    "XMHD": Device("nfet_01v8", 8, 0.5),
    "XMHM": Device("nfet_01v8", 8, 0.5),
    "XMDR": Device("nfet_01v8", 6, 1),
    "XMEE": Device("nfet_01v8", 1, 0.15),
    "XMEF": Device("nfet_01v8", 10, 0.15, m=5),
    "XMEC": Device("nfet_g5v0d10v5", 20, 0.5, m=4),
    "XRFG": Device("res_high_po", 1, 1),
    "XCFG": Device("cap_mim_m3_1", 20, 20),

    # normal discharge
    "XMDN": Device("nfet_01v8", 1, 1, m=(1, 2, 4, 8, 16)),
    "XMDNC": Device("nfet_g5v0d10v5", 4, 0.5, m=(1, 2, 4, 8, 16)),
    "XRD": Device("res_high_po", 1, 3),
    "XCD": Device("cap_mim_m3_1", 24, (24, 24, 24, 23.5, 23)),
    "XMDNP": Device("pfet_g5v0d10v5", 40, 0.5, nf=4),
    "XMDNO": Device("pfet_g5v0d10v5", 320, 0.5, nf=16),
    "XMDNA": Device("pfet_g5v0d10v5", 4, 0.5),

    # pre-discharge
    "XMDP": Device("nfet_01v8", 1, 1, m=(4, 8, 16, 32, 64)),
    "XMDPC": Device("nfet_g5v0d10v5", 4, 0.5, m=(4, 8, 16, 32, 64)),
    "XRQ": Device("res_high_po", 1, 1),
    "XCQ": Device("cap_mim_m3_1", 20, (24, 24, 23, 22, 20)),
    "XMDPP": Device("pfet_g5v0d10v5", 100, 0.5, nf=10),
    "XMDPO": Device("pfet_g5v0d10v5", 800, 0.5, nf=40),
    "XMDPA": Device("pfet_g5v0d10v5", 4, 0.5),
    "XMTHH": Device("nfet_g5v0d10v5", 400, 0.5, nf=20),
    "XMQD": Device("nfet_01v8", 1, 0.15),

    # triode detector
    "XROF": Device("res_high_po", 0.35, 108),
    "XCOF": Device("cap_mim_m3_1", 8, 8),
    "XMOS": Device("nfet_g5v0d10v5", 2, 2),
    "XMBP": Device("pfet_01v8", 2, 1),
    "XMBQ": Device("nfet_01v8", 1, 1),
    "XMBD": Device("nfet_g5v0d10v5", 2, 2),
    "XMBS": Device("pfet_01v8", 2, 1),
    "XMTS": Device("pfet_g5v0d10v5", 10, 0.5),
    "XMTC": Device("nfet_g5v0d10v5", 2, 0.5),
    "XMTK": Device("nfet_01v8", 2, 1),
    "XMTN": Device("nfet_01v8", 4, 0.15),
    "XMTP": Device("pfet_01v8", 2, 1),
    "XMIP": Device("pfet_01v8", 2, 0.15),
    "XMIN": Device("nfet_01v8", 1, 0.15),
}


def size(name, key, bit=None):
    value = getattr(SIZES[name], key)
    return value[bit] if isinstance(value, tuple) else value

GRID = 0.005
CONTACT = 0.17
LICON_PITCH = 0.34
MCON_PITCH = 0.36
SOURCE_DRAIN = 0.29  # diffusion beside a gate: 0.06 + licon + 0.06
END_CAP = 0.15
BAR_GAP = 0.155  # diffusion edge to the gate's poly bar
TAP = 0.29
CLEARANCE = 0.5  # device to its guard ring

# Markers merged after drawing, with gaps under their spacing rule closed. Wells are only merged,
# so that two wells on different nets still show up as a spacing error.
IMPLANT_SPACING = {"nsdm": 0.38, "psdm": 0.38, "hvi": 0.7, "hvntm": 0.7, "npc": 0.27, "rpm": 0.84}


def snap(value):
    return round(value / GRID) * GRID


def snap_down(value):
    return math.floor(value / GRID + 1e-6) * GRID


def nm(value):
    units = round(value * 1000)
    assert units % 5 == 0, f"{value} um is off the 5 nm grid"
    return units


def spread(start, end, size, pitch):
    """Lower edges of as many cuts of this size as fit in [start, end], centred."""
    count = int(math.floor((end - start - size) / pitch + 1e-6)) + 1
    if count < 1:
        return []
    first = snap_down(start + (end - start - size - (count - 1) * pitch) / 2)
    return [first + index * pitch for index in range(count)]


@dataclass
class Rect:
    left: float
    bottom: float
    right: float
    top: float

    def grown(self, dx, dy=None):
        dy = dx if dy is None else dy
        return Rect(self.left - dx, self.bottom - dy, self.right + dx, self.top + dy)

    def moved(self, dx, dy):
        return Rect(self.left + dx, self.bottom + dy, self.right + dx, self.top + dy)

    def flipped(self):
        return Rect(self.left, -self.top, self.right, -self.bottom)

    def union(self, other):
        return Rect(min(self.left, other.left), min(self.bottom, other.bottom),
                    max(self.right, other.right), max(self.top, other.top))

    @property
    def x(self):
        return snap((self.left + self.right) / 2)

    @property
    def y(self):
        return snap((self.bottom + self.top) / 2)

    @property
    def width(self):
        return self.right - self.left

    @property
    def height(self):
        return self.top - self.bottom


class Sheet:
    """One cell being drawn, in um."""

    def __init__(self, layout, name):
        self.layout = layout
        self.cell = layout.create_cell(name)

    def box(self, layer, rect):
        self.cell.shapes(self.layout.layer(*LAYERS[layer])).insert(
            db.Box(nm(rect.left), nm(rect.bottom), nm(rect.right), nm(rect.top)))
        return rect

    def rect(self, layer, left, bottom, right, top):
        return self.box(layer, Rect(min(left, right), min(bottom, top), max(left, right), max(bottom, top)))

    def label(self, metal, text, x, y):
        self.cell.shapes(self.layout.layer(*LABELS[metal])).insert(db.Text(text, nm(snap(x)), nm(snap(y))))

    def place(self, part, x, y, flip=False):
        """Place a part's cell at (x, y), mirrored about the x axis with flip."""
        transform = db.Trans(db.Trans.M0 if flip else db.Trans.R0, nm(x), nm(y))
        self.cell.insert(db.CellInstArray(part.cell.cell_index(), transform))
        return part.moved(x, y, flip)


@dataclass(eq=False)
class Part:
    """A drawn device cell and its named terminals (Rect or list of Rect) in the cell's coordinates."""

    cell: db.Cell
    terminals: dict = field(default_factory=dict)
    outline: Rect = None

    def moved(self, x, y, flip):
        def move(rect):
            return (rect.flipped() if flip else rect).moved(x, y)

        terminals = {name: [move(rect) for rect in value] if isinstance(value, list) else move(value)
                     for name, value in self.terminals.items()}
        return Part(self.cell, terminals, move(self.outline))

    def __getitem__(self, name):
        return self.terminals[name]


def cut_array(sheet, layer, area, size, pitch):
    """Cuts of one size over an area, at the pitch given; returns their bounding Rect."""
    columns = spread(area.left, area.right, size, pitch)
    rows = spread(area.bottom, area.top, size, pitch)
    assert columns and rows, f"no {layer} fits in {area}"
    for x in columns:
        for y in rows:
            sheet.rect(layer, x, y, x + size, y + size)
    return Rect(columns[0], rows[0], columns[-1] + size, rows[-1] + size)


# Via stacks: cut size, spacing, lower and upper metal enclosure (both sides)
VIAS = {
    "via1": (0.15, 0.17, 0.085, 0.085),
    "via2": (0.2, 0.2, 0.085, 0.145),
    "via3": (0.2, 0.2, 0.145, 0.15),
}
METALS = ["li", "met1", "met2", "met3", "met4"]
CUTS = {("li", "met1"): "mcon", ("met1", "met2"): "via1", ("met2", "met3"): "via2", ("met3", "met4"): "via3"}


def via(sheet, lower, upper, x, y, columns=1, rows=1):
    """A stack of vias from one metal to another, centred on (x, y)."""
    first, last = METALS.index(lower), METALS.index(upper)
    for bottom, top in zip(METALS[first:last], METALS[first + 1:last + 1]):
        name = CUTS[bottom, top]
        if name == "mcon":
            size, space, below, above = CONTACT, 0.19, 0.0, 0.06
        else:
            size, space, below, above = VIAS[name]
        pitch = size + space
        width, height = snap(size + (columns - 1) * pitch), snap(size + (rows - 1) * pitch)
        area = Rect(snap(x - width / 2), snap(y - height / 2), snap(x - width / 2) + width, snap(y - height / 2) + height)
        cut_array(sheet, name, area, size, pitch)
        sheet.box(bottom, area.grown(below))
        sheet.box(top, area.grown(above))


# Devices

IMPLANTS = {"nfet_01v8": "nsdm", "pfet_01v8": "psdm", "nfet_g5v0d10v5": "nsdm", "pfet_g5v0d10v5": "psdm"}


def mos(layout, kind, width, length, fingers=1, gate_over=0):
    """A transistor of total width W in vertical fingers, gates joined by a poly bar above the diffusion.

    Source and drain columns (even and odd) carry metal 1 from y = 0 to the finger width; the gate's
    metal 1 pad sits on the bar above column gate_over, so that column must not be carried upward.
    A negative gate_over puts the pad one pitch beyond the last column, clear of them all."""
    if gate_over < 0:
        gate_over = fingers + 1
    name = f"{kind}_w{width:g}_l{length:g}_nf{fingers}_g{gate_over}".replace(".", "p")
    if (id(layout), name) in _parts:
        return _parts[id(layout), name]
    thick = kind.endswith("g5v0d10v5")
    assert length >= (0.5 if thick else 0.15), f"{kind} needs a longer gate than {length} um"
    width = snap(width / fingers)
    sheet = Sheet(layout, name)
    pitch = length + SOURCE_DRAIN
    diff = sheet.rect("diff", 0, 0, fingers * pitch + SOURCE_DRAIN, width)
    sheet.box(IMPLANTS[kind], diff.grown(0.125))
    if kind == "nfet_g5v0d10v5":
        sheet.box("hvntm", diff.grown(0.185))

    # gates and their bar
    gates = [Rect(SOURCE_DRAIN + index * pitch, -END_CAP, SOURCE_DRAIN + index * pitch + length, width + BAR_GAP)
             for index in range(fingers)]
    for gate in gates:
        sheet.box("poly", gate)
    pad_x = snap(SOURCE_DRAIN / 2 + gate_over * pitch)
    bar = Rect(min(gates[0].left, pad_x - 0.135), width + BAR_GAP, max(gates[-1].right, pad_x + 0.135), width + BAR_GAP + 0.33)
    sheet.box("poly", bar)
    contacts = [sheet.rect("licon", x, width + 0.235, x + CONTACT, width + 0.405)
                for x in spread(bar.left + 0.05, bar.right - 0.05, CONTACT, LICON_PITCH)]
    sheet.rect("npc", contacts[0].left - 0.1, width + 0.135, contacts[-1].right + 0.1, width + 0.505)
    sheet.rect("li", min(contacts[0].left - 0.08, pad_x - 0.085), width + 0.235,
               max(contacts[-1].right + 0.08, pad_x + 0.085), width + 0.405)
    sheet.rect("mcon", pad_x - 0.085, width + 0.235, pad_x + 0.085, width + 0.405)
    pad = sheet.rect("met1", pad_x - 0.115, width + 0.175, pad_x + 0.115, width + 0.575)

    # source and drain columns
    columns = []
    licons = spread(0.06, width - 0.06, CONTACT, LICON_PITCH)
    mcons = spread(0.06, width - 0.06, CONTACT, MCON_PITCH)
    for index in range(fingers + 1):
        x = snap(SOURCE_DRAIN / 2 + index * pitch)
        for y in licons:
            sheet.rect("licon", x - 0.085, y, x + 0.085, y + CONTACT)
        low, high = min(0.0, licons[0] - 0.08), max(width, licons[-1] + CONTACT + 0.08)
        sheet.rect("li", x - 0.085, min(low, high - 0.35), x + 0.085, high)
        for y in mcons:
            sheet.rect("mcon", x - 0.085, y, x + 0.085, y + CONTACT)
        columns.append(sheet.rect("met1", x - 0.115, min(0.0, width - 0.37), x + 0.115, width))

    outline = Rect(diff.left, -END_CAP, max(diff.right, bar.right), width + 0.575)
    if thick:
        sheet.box("hvi", outline.grown(0.185))
    return _keep(layout, name, Part(sheet.cell, {"columns": columns, "gate": pad, "diff": diff}, outline))


_parts = {}


def _keep(layout, name, part):
    _parts[id(layout), name] = part
    return part


def ring(sheet, kind, inner, thick, metal_sides="lrbt"):
    """A guard ring of p+ (kind "p") or n+ tap in a well (kind "n") around an inner Rect.

    Returns the metal 1 of each side named in metal_sides; the other sides carry li only, so wires
    may cross them on metal 1."""
    outer = inner.grown(TAP)
    sides = {"b": Rect(outer.left, outer.bottom, outer.right, inner.bottom),
             "t": Rect(outer.left, inner.top, outer.right, outer.top),
             "l": Rect(outer.left, inner.bottom, inner.left, inner.top),
             "r": Rect(inner.right, inner.bottom, outer.right, inner.top)}
    metals = {}
    for name, side in sides.items():
        sheet.box("tap", side)
        sheet.box("li", side)
        horizontal = name in "bt"
        along = (side.left + 0.12, side.right - 0.12) if horizontal else (side.bottom + 0.12, side.top - 0.12)
        for start in spread(*along, CONTACT, LICON_PITCH):
            if horizontal:
                sheet.rect("licon", start, side.y - 0.085, start + CONTACT, side.y + 0.085)
            else:
                sheet.rect("licon", side.x - 0.085, start, side.x + 0.085, start + CONTACT)
        if name in metal_sides:
            metals[name] = sheet.box("met1", side)
            along = (side.left + 0.06, side.right - 0.06) if horizontal else (side.bottom + 0.14, side.top - 0.14)
            for start in spread(*along, CONTACT, MCON_PITCH):
                if horizontal:
                    sheet.rect("mcon", start, side.y - 0.085, start + CONTACT, side.y + 0.085)
                else:
                    sheet.rect("mcon", side.x - 0.085, start, side.x + 0.085, start + CONTACT)
    for side in sides.values():
        sheet.box("psdm" if kind == "p" else "nsdm", side.grown(0.125))
    well = outer.grown(0.33 if thick else 0.18)
    if kind == "n":
        sheet.box("nwell", well)
    if thick:
        sheet.box("hvi", well if kind == "n" else outer.grown(0.185))
    return outer, metals


def resistor(layout, width, length, bends=0, space=0.5):
    """sky130_fd_pr__res_high_po: a body of poly under the resistor marker, with a 2 um contact head at each end.

    With bends the body folds into bends + 1 vertical legs, joined by turns of the same width."""
    name = f"res_high_po_w{width:g}_l{length:g}_b{bends}".replace(".", "p")
    if (id(layout), name) in _parts:
        return _parts[id(layout), name]
    sheet = Sheet(layout, name)
    legs = bends + 1
    leg = snap((length - bends * (width + space)) / legs) if bends else length
    assert not bends or leg > 2 * width, "legs too short for the bends asked"

    # body: legs and turns under the resistor marker
    body = []
    for index in range(legs):
        x = index * (width + space)
        body.append(Rect(x, 0, x + width, leg))
    for index in range(bends):
        x = index * (width + space)
        y = leg if index % 2 == 0 else -width
        body.append(Rect(x, y, x + 2 * width + space, y + width))
    heads = [Rect(0, -2.08, width, 0)]
    last = bends * (width + space)
    heads.append(Rect(last, leg, last + width, leg + 2.08) if legs % 2 else Rect(last, -2.08, last + width, 0))
    for rect in body + heads:
        sheet.box("poly", rect)
    for rect in body:
        sheet.box("poly_resistor", rect)

    # contact heads
    ends = []
    for head in heads:
        start, stop = (head.top - 2.0, head.top) if head.top <= 0 else (head.bottom, head.bottom + 2.0)
        for x in spread(head.left + 0.08, head.right - 0.08, 0.19, 0.71):
            sheet.rect("licon", x, start, x + 0.19, stop)
        sheet.rect("li", head.left, start - 0.08, head.right, stop + 0.08)
        cuts = cut_array(sheet, "mcon", Rect(head.left + 0.08, start, head.right - 0.08, stop), CONTACT, MCON_PITCH)
        ends.append(sheet.box("met1", cuts.grown(0.06)))

    # implant, nitride cut and resistor marker
    extent = heads[0].union(heads[1])
    for rect in body:
        extent = extent.union(rect)
    sheet.box("psdm", extent.grown(0.11))
    sheet.box("npc", extent.grown(0.095))
    marker = extent.grown(0.2)
    if marker.width < 1.27:
        marker = marker.grown(snap((1.27 - marker.width) / 2 + GRID), 0)
    sheet.box("rpm", marker)

    return _keep(layout, name, Part(sheet.cell, {"ends": ends}, marker))


def capacitor(layout, width, length):
    """sky130_fd_pr__cap_mim_m3_1: a capm plate on a metal 3 bottom plate, its top plate brought up to metal 4."""
    name = f"cap_mim_m3_1_w{width:g}_l{length:g}".replace(".", "p")
    if (id(layout), name) in _parts:
        return _parts[id(layout), name]
    sheet = Sheet(layout, name)
    plate = sheet.rect("capm", 0, 0, width, length)
    bottom = sheet.box("met3", plate.grown(0.2))
    cuts = cut_array(sheet, "via3", plate.grown(-0.2), 0.2, 0.4)
    top = sheet.box("met4", cuts.grown(0.1))
    return _keep(layout, name, Part(sheet.cell, {"top": top, "bottom": bottom, "plate": plate}, bottom))


def finish(layout, cell):
    """Flatten a block and merge its implants, wells and markers, closing gaps under their spacing rules."""
    cell.flatten(True)
    for name in LAYERS:
        index = layout.layer(*LAYERS[name])
        region = db.Region(cell.shapes(index)).merged()
        gap = IMPLANT_SPACING.get(name)
        if gap:
            half = nm(snap(gap / 2 + GRID))
            region = region.sized(half).sized(-half)
        cell.shapes(index).clear()
        cell.shapes(index).insert(region)
    return cell


# Wiring

TRACK = 0.32  # metal 2 track width


def riser(sheet, rect, y):
    """Carry a metal 1 terminal vertically to y, with its own width."""
    return sheet.rect("met1", rect.left, min(rect.bottom, y), rect.right, max(rect.top, y))


def track(sheet, y, left, right):
    return sheet.rect("met2", left, y - TRACK / 2, right, y + TRACK / 2)


def connect(sheet, terminals, y, reach=()):
    """Join metal 1 terminals with a metal 2 track at y: each terminal rises to the track and drops a via."""
    xs = [terminal.x for terminal in terminals] + list(reach)
    for terminal in terminals:
        riser(sheet, terminal, y)
        via(sheet, "met1", "met2", terminal.x, y)
    return track(sheet, y, min(xs) - 0.16, max(xs) + 0.16)


def enclosing(parts):
    outline = parts[0].outline
    for part in parts[1:]:
        outline = outline.union(part.outline)
    return outline.grown(CLEARANCE)


def level_shifter(layout):
    """The level shifter: thin-oxide input inverter, thick-oxide latch with its keeper and power-up
    capacitor, and the output inverters, with a channel of metal 2 tracks between the NMOS and PMOS rows."""
    sheet = Sheet(layout, "level_shifter")

    # thick-oxide pull-downs: diffusion tops at y = 0, sources down to the ring, drains and gates up
    pulls = {}
    for name, width, length, x in [("keeper", 0.42, 4, 0.0), ("pull_a", 20, 0.5, 5.58), ("pull_b", 20, 0.5, 7.66),
                                   ("out_n", 4, 0.5, 9.74), ("outb_n", 4, 0.5, 11.82)]:
        pulls[name] = sheet.place(mos(layout, "nfet_g5v0d10v5", width, length), x, -width)
    _, ground_metal = ring(sheet, "p", enclosing(list(pulls.values())), True, "lrb")

    # thick-oxide loads on AVIN: mirrored, so diffusion bottoms at y = 7 and gates face down
    bottom = 7.0
    loads = {}
    for name, width, x in [("load_a", 2.5, 0.8), ("load_b", 2.5, 2.2), ("out_p", 6, 13.5), ("outb_p", 6, 15.0)]:
        loads[name] = sheet.place(mos(layout, "pfet_g5v0d10v5", width, 0.5), x, bottom + width, flip=True)
    supply, supply_metal = ring(sheet, "n", enclosing(list(loads.values())), True, "lrt")

    # thin-oxide input inverter on VDD, left of the thick-oxide area
    inverter_n = sheet.place(mos(layout, "nfet_01v8", 2, 0.15), -6.5, -2)
    inverter_p = sheet.place(mos(layout, "pfet_01v8", 4, 0.15), -5.5, bottom + 4, flip=True)
    _, thin_ground_metal = ring(sheet, "p", enclosing([inverter_n]), False, "lrb")
    logic, logic_metal = ring(sheet, "n", enclosing([inverter_p]), False, "lrt")

    # sources to their rings
    for part in [*pulls.values(), inverter_n]:
        riser(sheet, part["columns"][0], (ground_metal if part is not inverter_n else thin_ground_metal)["b"].y)
    for part in loads.values():
        riser(sheet, part["columns"][0], supply_metal["t"].y)
    riser(sheet, inverter_p["columns"][0], logic_metal["t"].y)
    left, right = thin_ground_metal["r"], ground_metal["l"]
    sheet.rect("met1", left.left, -2.0, right.right, -1.6)

    # channel between the rows, one metal 2 track a net
    tracks = dict(zip(["IN", "INB", "A", "B", "OUT", "OUTB"], [2.0, 2.6, 3.2, 3.8, 4.4, 5.0]))
    drain = {part: part["columns"][1] for part in [*pulls.values(), *loads.values(), inverter_n, inverter_p]}
    gate = {part: part["gate"] for part in drain}
    end = supply.right + 0.5
    connect(sheet, [gate[inverter_n], gate[inverter_p], gate[pulls["pull_a"]]], tracks["IN"], reach=[logic.left - 0.6])
    connect(sheet, [drain[inverter_n], drain[inverter_p], gate[pulls["pull_b"]]], tracks["INB"])
    connect(sheet, [drain[pulls["pull_a"]], drain[loads["load_a"]], gate[loads["load_b"]], gate[pulls["keeper"]],
                    gate[pulls["out_n"]], gate[loads["out_p"]]], tracks["A"])
    connect(sheet, [drain[pulls["pull_b"]], drain[loads["load_b"]], gate[loads["load_a"]], drain[pulls["keeper"]],
                    gate[pulls["outb_n"]], gate[loads["outb_p"]]], tracks["B"])
    connect(sheet, [drain[pulls["out_n"]], drain[loads["out_p"]]], tracks["OUT"], reach=[end])
    connect(sheet, [drain[pulls["outb_n"]], drain[loads["outb_p"]]], tracks["OUTB"], reach=[end])

    # power-up capacitor above the loads: bottom plate to AVIN, top plate down to A
    cap = sheet.place(capacitor(layout, 2, 2), 4.5, supply.top + 1.0)
    plate = cap["bottom"]
    sheet.rect("met3", plate.left, supply_metal["t"].bottom - 0.1, plate.right, plate.top)
    via(sheet, "met1", "met3", plate.x, supply_metal["t"].y)
    top = cap["top"]
    sheet.rect("met4", top.x - 0.25, tracks["A"] - 0.25, top.x + 0.25, top.top)
    via(sheet, "met2", "met4", top.x, tracks["A"])

    # ports
    sheet.label("met2", "IN", logic.left - 0.5, tracks["IN"])
    sheet.label("met2", "OUT", end, tracks["OUT"])
    sheet.label("met2", "OUTB", end, tracks["OUTB"])
    sheet.label("met1", "AVIN", supply_metal["t"].x, supply_metal["t"].y)
    sheet.label("met1", "VDD", logic_metal["t"].x, logic_metal["t"].y)
    sheet.label("met1", "GND", ground_metal["b"].x, ground_metal["b"].y)
    return finish(layout, sheet.cell)


def centroid_order(weights, reference=True):
    """Unit order of a binary array along a row: every even weight split evenly about the centre,
    the odd least significant unit beside the reference ("ref") in the middle."""
    half = [None] * sum(weight // 2 for weight in weights)
    for bit in sorted(range(len(weights)), key=lambda bit: -weights[bit]):
        count = weights[bit] // 2
        free = [slot for slot, taken in enumerate(half) if taken is None]
        for index in range(count):
            half[free[round((index + 0.5) * len(free) / count - 0.5)]] = bit
    middle = [bit for bit, weight in enumerate(weights) if weight % 2] + (["ref"] if reference else [])
    return ["dummy", *reversed(half), *middle, *half, "dummy"]


PITCH = 2.2  # one unit and its cascode


def segment_slice(layout, weights=(1, 2, 4, 8, 16)):
    """A binary current-segment array: nfet_01v8 units under nfet_g5v0d10v5 cascodes, each bit slewed by its own
    res_high_po and MIM capacitor on the cascode gate."""
    sheet = Sheet(layout, "segment_slice")
    order = centroid_order(weights)
    unit = mos(layout, "nfet_01v8", 8, 1, gate_over=0)
    cascode = mos(layout, "nfet_g5v0d10v5", 20, 0.5, gate_over=1)

    # units, mirrored so that their gates face the IHS bus below
    units = [sheet.place(unit, index * PITCH, 8, flip=True) for index in range(len(order))]
    thin, thin_metal = ring(sheet, "p", enclosing(units), False, "lr")
    ground_low, bias = 4.0, thin.bottom - 0.7
    cascode_y = thin.top + 1.5 + TAP + CLEARANCE + END_CAP
    cascodes = [sheet.place(cascode, index * PITCH + 0.25, cascode_y) for index in range(len(order))]
    thick, thick_metal = ring(sheet, "p", enclosing(cascodes), True, "lr")
    ground_mid, drains = cascode_y + 6, cascode_y + 14
    jog = snap((thin.top + thick.bottom) / 2)

    # units: sources to ground, gates to IHS, drains up to their cascodes
    gates_bias = []
    for kind, low, high in zip(order, units, cascodes):
        source, drain = low["columns"]
        via(sheet, "met1", "met2", source.x, ground_low)
        if kind == "dummy":
            sheet.rect("met1", source.left, low["gate"].top, source.right, source.bottom)
            via(sheet, "met1", "met2", drain.x, ground_low)
            continue
        gates_bias.append(riser(sheet, low["gate"], bias))
        if kind == "ref":
            gates_bias.append(riser(sheet, drain, bias))
            continue
        target = high["columns"][0]
        riser(sheet, drain, jog)
        sheet.rect("met1", min(drain.left, target.left), jog - 0.115, max(drain.right, target.right), jog + 0.115)
        riser(sheet, Rect(target.left, jog, target.right, target.bottom), target.bottom)
    for gate in gates_bias:
        via(sheet, "met1", "met2", gate.x, bias)
    track(sheet, bias, min(gate.x for gate in gates_bias) - 0.16, max(gate.x for gate in gates_bias) + 0.16)
    track(sheet, ground_low, thin_metal["l"].x, thin_metal["r"].x)
    for side in ("l", "r"):
        via(sheet, "met1", "met2", thin_metal[side].x, ground_low)

    # cascodes: drains to GH, dummies to ground, gates up to one slew bus a bit
    buses = [snap(thick.top + 1.0 + 0.6 * bit) for bit in range(len(weights))]
    stubs = {bit: [] for bit in range(len(weights))}
    for kind, high in zip(order, cascodes):
        source, drain = high["columns"]
        if kind in ("dummy", "ref"):
            sheet.rect("met1", drain.left, drain.top, drain.right, high["gate"].bottom)
            for column in (source, drain):
                via(sheet, "met1", "met2", column.x, ground_mid)
            continue
        via(sheet, "met1", "met2", drain.x, drains)
        stubs[kind].append(riser(sheet, high["gate"], buses[kind]))
    track(sheet, ground_mid, thick_metal["l"].x, thick_metal["r"].x)
    for side in ("l", "r"):
        via(sheet, "met1", "met2", thick_metal[side].x, ground_mid)
    drain_track = track(sheet, drains, cascodes[1]["columns"][1].x - 0.16, thick.right + 0.5)

    # ground: the two rings joined at both ends and carried up to a strap under the upper capacitors
    ground_top = buses[-1] + 14.0
    for side in ("l", "r"):
        lower, upper = thin_metal[side], thick_metal[side]
        sheet.rect("met1", min(lower.left, upper.left), lower.top, max(lower.right, upper.right), upper.bottom)
        sheet.rect("met1", upper.left, upper.top, upper.right, ground_top + 0.16)
        via(sheet, "met1", "met2", upper.x, ground_top)
    track(sheet, ground_top, thick_metal["l"].x, thick_metal["r"].x)

    # slew resistors above the buses, between the gate stubs of every other column
    for bit in range(len(weights)):
        placed = sheet.place(resistor(layout, 1, 3), (3 + 2 * bit) * PITCH + 1.785, buses[-1] + 3.3)
        near, far = placed["ends"]
        stubs[bit].append(riser(sheet, near, buses[bit]))
        sheet.label("met1", f"NORM_ON{bit}", far.x, far.y)

    # slew capacitors: the three largest bits over the devices, the others over the resistors
    landings = {}
    bits = sorted(range(len(weights)), key=lambda bit: -weights[bit])
    for rank, bit in enumerate(bits):
        upper = rank >= 3
        bottom = buses[-1] + 1.6 if upper else buses[0] - 1.6 - 24
        placed = sheet.place(capacitor(layout, 24, 24), thin.left + 1.0 + (rank % 3) * 26.6, snap(bottom))
        plate = placed["bottom"]
        sheet.rect("met3", plate.left - 0.8, plate.bottom, plate.right, plate.top)
        via(sheet, "met2", "met3", plate.left - 0.4, ground_top if upper else ground_mid)

        # The upper landings sit 3 um aside, clear of the lower capacitors' strips.
        top = placed["top"]
        landing = snap(top.x + (3.0 if upper else 0.0))
        reach = top.bottom + 1.0 if upper else top.top - 1.0
        sheet.rect("met4", landing - 0.25, buses[bit] - 0.25 if upper else reach, landing + 0.25,
                   reach if upper else buses[bit] + 0.25)
        via(sheet, "met2", "met4", landing, buses[bit])
        landings[bit] = landing
    for bit, y in enumerate(buses):
        xs = [stub.x for stub in stubs[bit]] + [landings[bit]]
        for stub in stubs[bit]:
            via(sheet, "met1", "met2", stub.x, y)
        track(sheet, y, min(xs) - 0.3, max(xs) + 0.3)

    # ports
    sheet.label("met2", "GH", drain_track.right - 0.2, drains)
    sheet.label("met2", "IHS", gates_bias[0].x, bias)
    sheet.label("met1", "GND", thin_metal["l"].x, thin_metal["l"].y)
    return finish(layout, sheet.cell)


# Wiring of the high-side core


def line(sheet, layer, x, low, high, width=0.23):
    """A vertical wire of one width centred on x."""
    left = snap(x - width / 2)
    return sheet.rect(layer, left, low, left + width, high)


def band(sheet, layer, y, left, right, width=0.32):
    """A horizontal wire of one width centred on y."""
    bottom = snap(y - width / 2)
    return sheet.rect(layer, left, bottom, right, bottom + width)


def rows_within(height, size=0.15, space=0.17, enclosure=0.085):
    """How many rows of vias (via1 unless told) fit in a height of metal."""
    return max(1, int(math.floor((height - 2 * enclosure - size) / (size + space) + 1e-6)) + 1)


class Channel:
    """Metal 2 tracks, one a net, that terminals reach on metal 1 from above or below."""

    def __init__(self, sheet, bottom, nets, widths=None):
        self.sheet = sheet
        self.width = {net: (widths or {}).get(net, 0.32) for net in nets}
        self.y, self.xs, self.pads = {}, {}, {}
        edge = bottom + 0.14
        for net in nets:
            self.y[net] = snap(edge + self.width[net] / 2)
            self.xs[net] = []
            edge = self.y[net] + self.width[net] / 2 + 0.28
        self.bottom = bottom
        self.top = snap(edge)

    def join(self, net, terminal):
        """Carry a metal 1 terminal (a column or a gate pad) to the net's track."""
        y = self.y[net]
        riser(self.sheet, terminal, y)
        via(self.sheet, "met1", "met2", terminal.x, y, rows=rows_within(self.width[net]))
        self.bridge(net, terminal.x)
        self.xs[net].append(terminal.x)

    def bridge(self, net, x):
        """Merge the metal 1 pad at x with a pad of the same track closer than their spacing."""
        for other in self.pads.setdefault(net, []):
            if 0 < abs(other - x) < 0.46:
                band(self.sheet, "met1", self.y[net], min(other, x), max(other, x), 0.32)
        self.pads[net].append(x)

    def drop(self, net, x, end):
        """A narrow metal 1 wire from height end to the net's track."""
        y = self.y[net]
        line(self.sheet, "met1", x, min(y, end), max(y, end))
        via(self.sheet, "met1", "met2", x, y)
        self.bridge(net, x)
        self.xs[net].append(x)

    def land(self, net, x, upper="met4"):
        """A via stack from an upper metal down onto the net's track."""
        via(self.sheet, "met2", upper, x, self.y[net])
        self.xs[net].append(x)

    def reach(self, net, x):
        self.xs[net].append(x)

    def draw(self):
        return {net: band(self.sheet, "met2", self.y[net], min(xs) - 0.2, max(xs) + 0.2, self.width[net])
                for net, xs in self.xs.items() if xs}


def transistor(layout, name, bit=None, gate_over=-1, whole=True):
    """A device of the schematic drawn in fingers of at most 12 um (thin) or 20 um (thick): its nf fingers,
    times m unless one unit of an array is asked for."""
    device = SIZES[name]
    width, length = size(name, "w", bit), size(name, "l", bit)
    fingers = device.nf
    if whole:
        fingers *= size(name, "m", bit)
        width *= size(name, "m", bit)
    limit = 20 if device.model.endswith("g5v0d10v5") else 12
    fingers *= math.ceil(width / fingers / limit - 1e-9)
    return mos(layout, device.model, width, length, fingers, gate_over)


@dataclass
class Array:
    """A drawn segment array: its metal by net, the cascode gate pads of each bit and the x positions
    between gate risers where a wire may come down to the gate tracks."""

    outline: Rect
    metal: dict
    gates: dict
    slots: list


def offset_for(unit, cascode, pitch):
    """Shift of the cascode against its unit that keeps the unit's drain riser clear of the cascode's source risers,
    those of the neighbouring columns included; None if the pitch leaves no such shift."""
    drains = [column.x + side * pitch for column in unit["columns"][1::2] for side in (-1, 0, 1)]
    sources = [column.x for column in cascode["columns"][0::2]]
    room = pitch - 0.7 - cascode.outline.width
    for step in range(int(room / GRID + 1e-6) + 1):
        shift = snap(step * GRID)
        if all(abs(source + shift - drain) >= 0.6 for source in sources for drain in drains):
            return shift
    return None


def column_vias(sheet, column, span):
    """Vias from a metal 1 column up to a metal 2 strap spanning (bottom, top)."""
    low, high = max(column.bottom, span[0]), min(column.top, span[1])
    via(sheet, "met1", "met2", column.x, snap((low + high) / 2), rows=rows_within(high - low))


def segment_array(sheet, layout, x0, y0, order, unit_name, cascode_name, reference_name=None, reach=None,
                  strap=4.0):
    """A binary array of thin units under thick cascodes, one unit and its cascode a column in the order given.

    The units' gates face the bias track below; their drains and the cascodes' sources meet on one metal 2 track
    a bit between the two rings; the cascodes' drains share a strap over their row, their gates face up.
    strap is the height of the drain strap over cascodes of 8 um and more."""
    bits = sorted({kind for kind in order if isinstance(kind, int)})
    units = {bit: transistor(layout, unit_name, bit, 0, whole=False) for bit in bits}
    cascodes = {bit: transistor(layout, cascode_name, bit, 1, whole=False) for bit in bits}
    reference = transistor(layout, reference_name, None, 0) if reference_name else None
    largest = bits[-1]
    parts = [*units.values(), *cascodes.values()] + ([reference] if reference else [])
    pitch = snap(max(part.outline.width for part in parts) + 0.7)
    for _ in range(40):
        shift = offset_for(units[largest], cascodes[largest], pitch)
        if shift is not None:
            break
        pitch = snap(pitch + 0.1)
    assert shift is not None, "no column pitch clears the units' drains of the cascodes' sources"
    low = max(part["diff"].height for part in units.values())
    high = max(part["diff"].height for part in cascodes.values())

    # units, mirrored so that their gates face the bias track
    placed = []
    for index, kind in enumerate(order):
        x = x0 + index * pitch
        if kind == "ref":
            height = reference["diff"].height
            placed.append(sheet.place(reference, x, y0 + snap(low / 2 + height / 2), flip=True))
        else:
            part = units.get(kind, units[largest])
            placed.append(sheet.place(part, x, y0 + part["diff"].height, flip=True))
    thin, thin_metal = ring(sheet, "p", enclosing(placed), False, "lr")
    ground = (y0 + 0.5, y0 + low - 0.5) if low >= 3 else (y0 + low / 2 - 0.16, y0 + low / 2 + 0.16)
    ground_strap = sheet.rect("met2", thin_metal["l"].left, ground[0], thin_metal["r"].right, ground[1])
    for side in ("l", "r"):
        column_vias(sheet, thin_metal[side], ground)

    # intermediate node of each bit between the rings
    nodes = Channel(sheet, thin.top, [f"node{bit}" for bit in bits])
    thick_bottom = max(nodes.top + 0.3, thin.top + 1.5)
    cascode_y = snap(thick_bottom + TAP + CLEARANCE + END_CAP)
    uppers = []
    for index, kind in enumerate(order):
        part = cascodes.get(kind, cascodes[largest])
        uppers.append(sheet.place(part, x0 + index * pitch + shift, cascode_y))
    thick, thick_metal = ring(sheet, "p", enclosing(uppers), True, "lr")
    if high >= 8:
        dummy_track, drain = (cascode_y + 0.6, cascode_y + 1.2), (cascode_y + 2.0, cascode_y + 2.0 + strap)
    else:
        middle, top = snap(cascode_y + high * 0.25), snap(cascode_y + high * 0.72)
        dummy_track, drain = (middle - 0.16, middle + 0.16), (top - 0.16, top + 0.16)
    dummy_strap = sheet.rect("met2", thick_metal["l"].left, dummy_track[0], thick_metal["r"].right, dummy_track[1])
    for side in ("l", "r"):
        column_vias(sheet, thick_metal[side], dummy_track)
        lower, upper = thin_metal[side], thick_metal[side]
        sheet.rect("met1", min(lower.left, upper.left), lower.top, max(lower.right, upper.right), upper.bottom)

    # column wiring
    bias_y = snap(thin.bottom - 0.6)
    bias = []
    gates = {bit: [] for bit in bits}
    for index, (kind, unit, cascode) in enumerate(zip(order, placed, uppers)):
        columns = unit["columns"]
        if kind == "dummy":
            sheet.rect("met1", columns[0].left, unit["gate"].top, columns[0].right, columns[0].bottom)
            for column in columns:
                column_vias(sheet, column, ground)
        elif kind == "ref":
            column_vias(sheet, columns[0], ground)
            bias += [riser(sheet, unit["gate"], bias_y), riser(sheet, columns[1], bias_y)]
        else:
            for column in columns[0::2]:
                column_vias(sheet, column, ground)
            for column in columns[1::2]:
                nodes.join(f"node{kind}", column)
            bias.append(riser(sheet, unit["gate"], bias_y))

        columns = cascode["columns"]
        if kind in ("dummy", "ref"):
            sheet.rect("met1", columns[1].left, columns[1].top, columns[1].right, cascode["gate"].bottom)
            for column in columns:
                column_vias(sheet, column, dummy_track)
        else:
            for column in columns[0::2]:
                nodes.join(f"node{kind}", column)
            for column in columns[1::2]:
                column_vias(sheet, column, drain)
            gates[kind].append(cascode["gate"])
    for bit in bits if reach is not None else []:
        nodes.reach(f"node{bit}", reach)
    nodes.draw()
    for wire in bias:
        via(sheet, "met1", "met2", wire.x, bias_y)
    left = thin_metal["l"].left
    bias_track = band(sheet, "met2", bias_y, left, max(wire.x for wire in bias) + 0.2)
    last = max(column.x for column in uppers[-2]["columns"])
    drain_strap = sheet.rect("met2", thick_metal["l"].left, drain[0], last + 0.2, drain[1])

    pads = sorted(cascode["gate"].x for cascode in uppers)
    slots = [snap((first + second) / 2) for first, second in zip(pads, pads[1:])]
    outline = Rect(thin.left, bias_y - 0.3, thin.right, thick.top)
    metal = {"bias": bias_track, "drain": drain_strap, "ground": ground_strap, "dummies": dummy_strap,
             "left": [thin_metal["l"], thick_metal["l"]], "right": [thin_metal["r"], thick_metal["r"]],
             "nodes": {bit: nodes.y[f"node{bit}"] for bit in bits}}
    return Array(outline, metal, gates, slots)


def ground_plate(sheet, plate, x, bus):
    """The capacitors' bottom plate of metal 3, brought down at x onto the ground track."""
    sheet.box("met3", plate)
    sheet.rect("met3", x - 0.5, bus.y["GND"] - 0.36, x + 0.5, plate.bottom + 1.0)
    via(sheet, "met2", "met3", x, bus.y["GND"], columns=2)
    bus.reach("GND", x + 0.5)


def stack(sheet, layout, x, bottom, names, bit):
    """Slew resistors of one bit stacked upward from bottom, centred on x, facing heads joined on metal 1."""
    placed = []
    for name in names:
        width = size(name, "w", bit)
        drawn = resistor(layout, width, size(name, "l", bit))
        part = sheet.place(drawn, snap(x - width / 2), snap(bottom + 2.08 + 0.2))
        if placed:
            below, above = placed[-1]["ends"][1], part["ends"][0]
            sheet.rect("met1", below.left, below.top, below.right, above.bottom)
        placed.append(part)
        bottom = part.outline.top + 1.1
    return placed


def plate_wire(sheet, cap, x, y):
    """Carry a capacitor's top plate on metal 4 out to x beside it, then along x to height y."""
    top = cap["top"]
    height = min(top.height, 2.0)
    sheet.rect("met4", min(x - 0.3, top.left), top.bottom, max(x + 0.3, top.left + 0.5), top.bottom + height)
    return line(sheet, "met4", x, min(y, top.bottom), max(y, top.bottom + height), width=0.6)


def flipped_row(sheet, parts, xs, bottom):
    """Devices mirrored so that their gates face down, diffusion bottoms at one height."""
    return [sheet.place(part, x, bottom + part["diff"].height, flip=True) for part, x in zip(parts, xs)]


def ring_bottom(devices_bottom):
    """Outer edge of a guard ring below mirrored devices whose diffusion starts at devices_bottom."""
    return devices_bottom - 0.575 - CLEARANCE - TAP


def drop_out(sheet, layout, bus, x, bottom, bits):
    """A bit's drop-out switch (XMOF, across the second slew section) and its inverter (XMON, XMOP) on the tracks
    below, mirrored so that their gates face down; the NMOS share a p+ ring, the PMOS a VDD ring to their right.
    Returns the VDD ring."""
    switch, inverter_n, inverter_p = transistor(layout, "XMOF"), transistor(layout, "XMON"), transistor(layout, "XMOP")
    pulls, xs = [], []
    for bit in bits:
        pulls += [inverter_n, switch]
        xs += [x, snap(x + inverter_n.outline.width + 0.6)]
        x = snap(xs[-1] + switch.outline.width + 0.6)
    lows = flipped_row(sheet, pulls, xs, bottom)
    _, ground = ring(sheet, "p", enclosing(lows), False, "lrt")
    x = snap(ground["r"].right + 3.0)
    xs = [snap(x + bit * (inverter_p.outline.width + 0.6)) for bit in bits]
    ups = flipped_row(sheet, [inverter_p] * len(bits), xs, bottom)
    supply, power = ring(sheet, "n", enclosing(ups), False, "lrt")
    for bit in bits:
        on, off, up = lows[2 * bit], lows[2 * bit + 1], ups[bit]
        for device, metal in ((on, ground), (up, power)):
            riser(sheet, device["columns"][0], metal["t"].y)
        bus.join(f"ngm{bit}", off["columns"][0])
        bus.join(f"ngn{bit}", off["columns"][1])
        bus.join(f"nob{bit}", off["gate"])
        bus.join(f"nob{bit}", on["columns"][1])
        bus.join(f"NORM_ON{bit}", on["gate"])
        bus.join(f"nob{bit}", up["columns"][1])
        bus.join(f"NORM_ON{bit}", up["gate"])
    bus.drop("GND", ground["l"].x, ground["l"].bottom + 0.1)
    bus.drop("VDD", power["l"].x, power["l"].bottom + 0.1)
    return supply


def normal_charge(sheet, layout, x0, y0):
    """The normal-charge segments on GH: the binary sinks and, a bit, the two-section slew and the drop-out switch."""
    weights = SIZES["XMN"].m
    bits = range(len(weights))
    array = segment_array(sheet, layout, x0, y0, centroid_order(weights), "XMN", "XMNC", "XMREF", strap=8.0)
    nets = ([f"ngn{bit}" for bit in bits] + [f"ngm{bit}" for bit in bits] + [f"nob{bit}" for bit in bits]
            + [f"NORM_ON{bit}" for bit in bits] + ["GND", "VDD"])
    bus = Channel(sheet, array.outline.top + 0.3, nets)
    for bit, pads in array.gates.items():
        for pad in pads:
            bus.join(f"ngn{bit}", pad)
    spacing = array.slots[1] - array.slots[0]
    stride = math.ceil((max(size(name, "w", bit) for name in ("XCM", "XCN") for bit in bits) + 4.0) / spacing)
    assert stride * (len(weights) - 1) < len(array.slots), "the slew capacitors are wider than the array"
    bottom = bus.top + 0.6
    devices_bottom = snap(bottom - ring_bottom(0))
    exit_x = array.outline.left - 2.0
    band_top = bottom

    # slew resistors a bit, each stack in the gap between two gate risers
    junctions, stacks = {}, {}
    for bit in bits:
        x = array.slots[stride * bit]
        lower, upper = stack(sheet, layout, x, bottom, ["XRM", "XRN"], bit)
        bus.drop(f"ngn{bit}", x, lower["ends"][0].y)
        end = upper["ends"][1]
        sheet.rect("met1", end.left, end.top - 0.4, x + 1.415, end.top)
        bus.drop(f"NORM_ON{bit}", x + 1.3, end.top - 0.2)
        sheet.label("met1", f"NORM_ON{bit}", end.x, end.y)
        junctions[bit] = snap((lower["ends"][1].top + upper["ends"][0].bottom) / 2)
        via(sheet, "met1", "met4", x, junctions[bit])
        band(sheet, "met1", junctions[bit], x - 1.115, x, 0.32)
        bus.drop(f"ngm{bit}", x - 1.0, junctions[bit])
        stacks[bit] = x
        band_top = max(band_top, upper.outline.top)

    # drop-out switches and their inverters, right of the last stack where no gate riser rises
    supply = drop_out(sheet, layout, bus, snap(stacks[bits[-1]] + 3.5), devices_bottom, bits)
    band_top = max(band_top, supply.top)

    # array rings down to the ground track, supplies out to the left
    for side in array.metal["left"][1:]:
        bus.drop("GND", side.x, side.top - 0.1)
    bus.reach("GND", exit_x)
    bus.reach("VDD", exit_x)

    # slew capacitors, the first section's below the second's, wired down the gap left of each column
    field = snap(band_top + 2.0)
    caps = []
    for bit in bits:
        x = stacks[bit]
        first = sheet.place(capacitor(layout, size("XCM", "w", bit), size("XCM", "l", bit)), x + 1.0, field)
        second_y = snap(field + size("XCM", "l", bit) + 2.0)
        second = sheet.place(capacitor(layout, size("XCN", "w", bit), size("XCN", "l", bit)), x + 1.0, second_y)
        plate_wire(sheet, first, x, junctions[bit])
        plate_wire(sheet, second, x - 2.0, bus.y[f"ngn{bit}"])
        bus.land(f"ngn{bit}", x - 2.0)
        caps += [first, second]
    ground_x = exit_x + 0.6
    plate = Rect(ground_x - 0.5, field - 0.5, max(cap.outline.right for cap in caps) + 0.3,
                 max(cap.outline.top for cap in caps) + 0.3)
    ground_plate(sheet, plate, ground_x, bus)
    tracks = bus.draw()

    drain = array.metal["drain"]
    exits = {"IHS": [array.metal["bias"]], "GH": [drain], "GND": [tracks["GND"], array.metal["ground"]],
             "VDD": [tracks["VDD"]]}
    outline = Rect(exit_x, array.outline.bottom, max(plate.right, supply.right), plate.top)
    return outline, exits


def slew_caps(sheet, layout, name, bits, x, bottom, rows, bus, gate):
    """A bit's slew capacitor on its gate track: columns of rows capacitors from x, each one's top plate carried
    down the gap left of its column. Returns the metal 3 plate under them all."""
    caps = []
    pitch = snap(max(size(name, "w", bit) for bit in bits) + 4.0)
    for index, bit in enumerate(bits):
        column, row = divmod(index, rows)
        left = x + column * pitch
        y = bottom + sum(size(name, "l", bits[column * rows + lower]) + 2.0 for lower in range(row))
        cap = sheet.place(capacitor(layout, size(name, "w", bit), size(name, "l", bit)), left, snap(y))
        wire = snap(left - 1.0 - 2.0 * row)
        plate_wire(sheet, cap, wire, bus.y[gate.format(bit)])
        bus.land(gate.format(bit), wire)
        caps.append(cap)
    return Rect(x - 4.5, bottom - 0.5, max(cap.outline.right for cap in caps) + 0.3,
                max(cap.outline.top for cap in caps) + 0.3)


def segment_block(sheet, layout, x0, y0, unit, cascode, reference, gate, enable, slew, cap, halves=1, dump=None):
    """A binary array with one slew resistor and capacitor a bit on its cascode gates, optionally drawn as two
    stacked halves of half the weights (their nodes and gates joined on metal 3 at the left) and with a switch
    a bit that pulls the gates down."""
    weights = SIZES[unit].m
    bits = list(range(len(weights)))
    order = centroid_order([weight // halves for weight in weights], reference is not None)
    joins = [snap(x0 - 2.0 - 1.0 * index) for index in range(2 * len(bits))] if halves > 1 else []
    exit_x = (joins[-1] if joins else x0) - 2.0
    exits = {"bias": [], "drain": [], "GND": []}
    y = y0
    below = None
    for half in range(halves):
        array = segment_array(sheet, layout, x0, y, order, unit, cascode, reference,
                              joins[len(bits) - 1] if joins else None)
        nets = [gate.format(bit) for bit in bits] + ([dump[1]] if dump and half == halves - 1 else []) + ["GND"]
        bus = Channel(sheet, array.outline.top + 0.3, nets)
        for bit, pads in array.gates.items():
            for pad in pads:
                bus.join(gate.format(bit), pad)
        for side in array.metal["left"][1:]:
            bus.drop("GND", side.x, side.top - 0.1)
        bus.reach("GND", exit_x)
        exits["bias"].append(array.metal["bias"])
        exits["drain"].append(array.metal["drain"])
        exits["GND"].append(array.metal["ground"])
        if half < halves - 1:
            for bit in bits:
                bus.reach(gate.format(bit), joins[len(bits) + bit])
            exits["GND"].append(bus.draw()["GND"])
            below = (array, bus)
            y = snap(bus.top + 0.5 + 2.3)
    for bit in bits if below else []:
        lower, upper = below[0].metal["nodes"][bit], array.metal["nodes"][bit]
        line(sheet, "met3", joins[bit], lower - 0.25, upper + 0.25, width=0.5)
        for height in (lower, upper):
            via(sheet, "met2", "met3", joins[bit], height)
        lower, upper = below[1].y[gate.format(bit)], bus.y[gate.format(bit)]
        line(sheet, "met3", joins[len(bits) + bit], lower - 0.25, upper + 0.25, width=0.5)
        for height in (lower, upper):
            via(sheet, "met2", "met3", joins[len(bits) + bit], height)
        bus.reach(gate.format(bit), joins[len(bits) + bit])

    # slew resistors, each in a gap between gate risers
    bottom = bus.top + 0.6
    slots = array.slots
    stride = 4
    band_top, band_right = bottom, x0
    for bit in bits:
        x = slots[1 + stride * bit]
        (placed,) = stack(sheet, layout, x, bottom, [slew], bit)
        bus.drop(gate.format(bit), x, placed["ends"][0].y)
        end = placed["ends"][1]
        sheet.label("met1", enable.format(bit), end.x, end.y)
        band_top = max(band_top, placed.outline.top)
        band_right = max(band_right, placed.outline.right)

    # pull-downs, one a bit with each drain in a gap between gate risers
    if dump:
        part = transistor(layout, dump[0])
        first = 1 + stride * len(bits)
        xs = [snap(slots[first + bit] - part["columns"][1].x) for bit in bits]
        pulls = flipped_row(sheet, [part] * len(bits), xs, snap(bottom - ring_bottom(0)))
        outer, ground = ring(sheet, "p", enclosing(pulls), False, "lrt")
        for bit, pull in zip(bits, pulls):
            riser(sheet, pull["columns"][0], ground["t"].y)
            bus.join(gate.format(bit), pull["columns"][1])
            bus.join(dump[1], pull["gate"])
        bus.drop("GND", ground["l"].x, ground["l"].bottom + 0.1)
        band_top = max(band_top, outer.top)
        band_right = max(band_right, outer.right)

    # slew capacitors above, in one row if it fits over the array
    width = array.outline.width
    rows = 1 if len(bits) * (size(cap, "w", bits[-1]) + 4.0) <= width + 10 else 2
    field = snap(band_top + 2.0)
    plate = slew_caps(sheet, layout, cap, bits, x0 + 3.0, field, rows, bus, gate)
    ground_x = exit_x + 0.6
    plate = Rect(ground_x - 0.5, plate.bottom, plate.right, plate.top)
    ground_plate(sheet, plate, ground_x, bus)
    tracks = bus.draw()
    if dump:
        sheet.label("met2", dump[1], tracks[dump[1]].right - 0.3, tracks[dump[1]].y)
    exits["GND"].append(tracks["GND"])
    outline = Rect(exit_x, exits["bias"][0].bottom - 0.3, max(plate.right, array.outline.right), plate.top)
    room = Rect(max(plate.right, band_right) + 3.0, bus.top + 1.0, outline.right, plate.top)
    return outline, exits, room


def spine(sheet, exits, xs, widths=None):
    """Vertical metal 3 trunks, one a net at its x, that pick up the net's metal 2 exits, extended to them."""
    widths = widths or {}
    trunks = {}
    for net, rects in exits.items():
        x, width = xs[net], widths.get(net, 0.6)
        columns = rows_within(width, 0.2, 0.2, 0.145)
        for rect in rects:
            if x < rect.left:
                sheet.rect("met2", snap(x - width / 2), rect.bottom, rect.left + 0.3, rect.top)
            else:
                sheet.rect("met2", rect.right - 0.3, rect.bottom, snap(x - width / 2) + width, rect.top)
            via(sheet, "met2", "met3", x, rect.y, columns=columns, rows=rows_within(rect.height, 0.2, 0.2, 0.085))
        low, high = min(rect.bottom for rect in rects), max(rect.top for rect in rects)
        trunks[net] = line(sheet, "met3", x, low - 0.2, high + 0.2, width)
    return trunks


@dataclass
class Strip:
    """A drawn strip: its outline, the metal 2 exits of the nets it shares with other blocks, and its tracks."""

    outline: Rect
    exits: dict
    tracks: dict


def rail(sheet, outer, above):
    """A supply rail of metal 1 and metal 2 along a ring's side, outside it."""
    low, high = (outer.top, outer.top + 1.6) if above else (outer.bottom - 1.6, outer.bottom)
    sheet.rect("met1", outer.left, low, outer.right, high)
    strap = sheet.rect("met2", outer.left, low + 0.1, outer.right, high - 0.1)
    for x in spread(outer.left + 0.3, outer.right - 0.3, 0.32, 2.0):
        via(sheet, "met1", "met2", x + 0.16, strap.y, rows=rows_within(strap.height))
    return strap


def strip(sheet, x0, y0, lower, upper, rings, exits, widths=None, gap=0.7):
    """Two rows of devices facing a channel: the lower row (gates up) in a p+ ring, the upper row mirrored (gates
    down) in an n-well ring. Sources on a ring's net go to a rail outside that ring. Every other terminal rises to
    a track of its net in its own row's half of the channel, so no riser crosses another; a net found in both
    halves is joined on metal 3 at the left, unless it leaves the strip (exits) and meets the spine anyway.

    lower, upper: (part, drain, gate, source) from the left. rings: (lower thick, lower net, upper thick, upper net)."""
    lower_thick, lower_net, upper_thick, upper_net = rings

    def nets_of(row, ring_net):
        found = []
        for part, drain, gate, source in row:
            for net in (drain, gate) + (() if source == ring_net else (source,)):
                if net not in found:
                    found.append(net)
        return found

    low_nets, high_nets = nets_of(lower, lower_net), nets_of(upper, upper_net)
    shared = [net for net in low_nets if net in high_nets and net not in exits]

    # lower row, diffusion tops at y0
    x = x0
    lows = []
    for part, *_ in lower:
        lows.append(sheet.place(part, snap(x - part.outline.left), snap(y0 - part["diff"].height)))
        x = lows[-1].outline.right + gap
    lower_outer, lower_metal = ring(sheet, "p", enclosing(lows), lower_thick, "lrb")
    channel = Channel(sheet, lower_outer.top + 0.2, [f"{net}:low" for net in low_nets] +
                      [f"{net}:high" for net in high_nets],
                      {f"{net}:{half}": width for net, width in (widths or {}).items() for half in ("low", "high")})
    bottom = snap(channel.top + 0.2 - ring_bottom(0))
    x = x0
    highs = []
    for part, *_ in upper:
        highs.append(sheet.place(part, snap(x - part.outline.left), snap(bottom + part["diff"].height), flip=True))
        x = highs[-1].outline.right + gap
    upper_outer, upper_metal = ring(sheet, "n", enclosing(highs), upper_thick, "lrt")

    # terminals to the rails or the channel
    for placed, row, side, ring_net, half in ((lows, lower, lower_metal["b"], lower_net, "low"),
                                              (highs, upper, upper_metal["t"], upper_net, "high")):
        for part, (_, drain, gate, source) in zip(placed, row):
            for index, column in enumerate(part["columns"]):
                net = drain if index % 2 else source
                if net == ring_net:
                    riser(sheet, column, side.y)
                else:
                    channel.join(f"{net}:{half}", column)
            channel.join(f"{gate}:{half}", part["gate"])
    rails = {lower_net: rail(sheet, lower_outer, False), upper_net: rail(sheet, upper_outer, True)}

    # shared nets joined at the left, the rest out to the strip's edge
    left = min(lower_outer.left, upper_outer.left)
    x = left - 0.7
    for net in shared:
        width = max(0.5, (widths or {}).get(net, 0.5))
        x = snap(x - 0.5 - width / 2)
        low, high = channel.y[f"{net}:low"], channel.y[f"{net}:high"]
        columns = rows_within(width, 0.2, 0.2, 0.145)
        for height, half in ((low, "low"), (high, "high")):
            channel.reach(f"{net}:{half}", x)
            rows = rows_within(channel.width[f"{net}:{half}"], 0.2, 0.2, 0.085)
            via(sheet, "met2", "met3", x, height, columns=columns, rows=rows)
        line(sheet, "met3", x, low - 0.25, high + 0.25, width=width)
        x = snap(x - width / 2)
    edge = snap(x - 1.0)
    for net in exits:
        for half in ("low", "high"):
            if f"{net}:{half}" in channel.xs:
                channel.reach(f"{net}:{half}", edge)
    tracks = channel.draw()
    found = {}
    for net in exits:
        found[net] = [tracks[f"{net}:{half}"] for half in ("low", "high") if f"{net}:{half}" in tracks]
        if net in rails:
            strap = rails[net]
            found[net].append(sheet.rect("met2", edge, strap.bottom, strap.right, strap.top))
    outline = Rect(edge, lower_outer.bottom - 1.6, max(lower_outer.right, upper_outer.right), upper_outer.top + 1.6)
    return Strip(outline, found, tracks)


def halves(layout, name):
    """One of two equal halves of a multi-finger device, for a common-centroid row around its reference."""
    device = SIZES[name]
    return mos(layout, device.model, device.w / 2, device.l, device.nf // 2, -1)


def thick_strip(sheet, layout, x0, y0):
    """Thick-oxide devices: the AVIN-side mirrors, throttles and replicas in the AVIN ring above, the thick NMOS
    (throttle, replica, NBIAS sink, sense and fine-approach cascodes, triode bias) in a p+ ring below."""
    part = lambda name: transistor(layout, name)
    lower = [(part("XMOS"), "gsh", "nb5", "GND"), (part("XMBD"), "nb5", "nb5", "GND"),
             (part("XMTC"), "trd", "VDD", "tr"), (part("XMHE"), "hsd", "fine_arm", "hsn"),
             (part("XMR5"), "tgh", "tgh", "rep_high"), (part("XMRAC"), "rbias", "VDD", "rbias_s"),
             (part("XMRBC"), "tgl", "VDD", "tgl_s"), (part("XMRCC"), "rep_high", "VDD", "rep_high_s"),
             (part("XMEC"), "GH", "nfg", "nf"), (part("XMTHH"), "pxo", "tgh", "GH")]
    upper = [(part("XMTS"), "trd", "gsh", "SW"), (part("XMHS"), "hsd", "GH", "AVIN"),
             (part("XMV"), "IVAL", "IVAL", "AVIN"), (part("XMV2"), "err", "IVAL", "AVIN"),
             (part("XMR3"), "rbias", "rbias", "AVIN"), (part("XMR4"), "tgh", "rbias", "AVIN"),
             (part("XMR6"), "rep_high", "rep_high", "AVIN"), (part("XMR1"), "rep_low", "rep_low", "AVIN"),
             (part("XMR2"), "tgl", "tgl", "rep_low"), (part("XMTHL"), "thr", "tgl", "GH"),
             (part("XMDNA"), "pdn", "norm_arm", "AVIN"), (halves(layout, "XMDNO"), "GH", "pdn", "AVIN"),
             (part("XMDNP"), "pdn", "pdn", "AVIN"), (halves(layout, "XMDNO"), "GH", "pdn", "AVIN"),
             (part("XMDPA"), "pdp", "pre_arm", "AVIN"), (halves(layout, "XMDPO"), "pxo", "pdp", "AVIN"),
             (part("XMDPP"), "pdp", "pdp", "AVIN"), (halves(layout, "XMDPO"), "pxo", "pdp", "AVIN")]
    exits = ["GH", "AVIN", "GND", "VDD", "thr", "tgl", "rbias_s", "tgl_s", "rep_high_s", "tgh", "err", "pdn", "pdp",
             "norm_arm", "pre_arm", "fine_arm", "gsh", "hsn", "nf", "nfg", "nb5", "tr"]
    drawn = strip(sheet, x0, y0, lower, upper, (True, "GND", True, "AVIN"), exits,
                  {"GH": 3.0, "pxo": 2.0, "thr": 1.5})
    for net in ("IVAL", "SW"):
        wire = drawn.tracks[f"{net}:high"]
        sheet.label("met2", net, wire.right - 0.2, wire.y)
    return drawn


def thin_strip(sheet, layout, x0, y0):
    """Thin-oxide bias and logic: NBIAS sinks, the sense mirror, the fine-approach copy and the triode detector's
    inverters in a p+ ring below, their VDD loads in a VDD ring above."""
    part = lambda name: transistor(layout, name)
    lower = [(part("XMPB1"), "pbias", "NBIAS", "GND"), (part("XMRA"), "rbias_s", "NBIAS", "GND"),
             (part("XMRB"), "tgl_s", "NBIAS", "GND"), (part("XMRC"), "rep_high_s", "NBIAS", "GND"),
             (part("XMDR"), "err", "NBIAS", "GND"), (part("XMBQ"), "nb5p", "NBIAS", "GND"),
             (part("XMTK"), "tr", "NBIAS", "GND"), (part("XMHD"), "hsn", "hsn", "GND"),
             (part("XMHM"), "err", "hsn", "GND"), (part("XMEE"), "err", "err", "GND"),
             (part("XMEF"), "nf", "err", "GND"), (part("XMTN"), "trb", "tr", "GND"),
             (part("XMIN"), "TOP", "trb", "GND")]
    upper = [(part("XMPB2"), "pbias", "pbias", "VDD"), (part("XMPB3"), "ipre", "pbias", "VDD"),
             (part("XMBP"), "nb5p", "nb5p", "VDD"), (part("XMBS"), "nb5", "nb5p", "VDD"),
             (part("XMTP"), "trb", "nb5p", "VDD"), (part("XMIP"), "TOP", "trb", "VDD")]
    exits = ["GND", "VDD", "rbias_s", "tgl_s", "rep_high_s", "err", "tr", "hsn", "nf", "ipre", "nb5"]
    drawn = strip(sheet, x0, y0, lower, upper, (False, "GND", False, "VDD"), exits, gap=0.5)
    for net, half in (("NBIAS", "low"), ("TOP", "high")):
        wire = drawn.tracks[f"{net}:{half}"]
        sheet.label("met2", net, wire.right - 0.2, wire.y)
    return drawn


def ports_of(layout, cell):
    """The labels of a finished cell as {text: (metal, x, y)}; the labels are taken off the cell."""
    found = {}
    for metal, layer in LABELS.items():
        shapes = cell.shapes(layout.layer(*layer))
        for shape in shapes.each():
            if shape.is_text():
                found[shape.text.string] = (metal, shape.text.x / 1000, shape.text.y / 1000)
        shapes.clear()
    return found


def stub(sheet, x, y, edge, metal="met2"):
    """A metal 2 exit from a point of a terminal out to the edge on the left."""
    if metal != "met2":
        via(sheet, metal, "met2", x, y)
    return band(sheet, "met2", y, edge, x + 0.16)


# The arm level shifters, left to right, each raised so that the exits of those to the right pass clear of the
# metal 2 of those to the left
SHIFTERS = [("xfine_arm", "PRE_ON4", "fine_arm"), ("xnorm_arm", "HS_NORM_ARM", "norm_arm"),
            ("xpre_arm", "HS_PRE_ARM", "pre_arm")]
SHIFTER_RISE = 8.0


def arm_shifters(sheet, layout, x0, y0):
    """The three level shifters, mirrored so that their outputs and supplies leave on the left."""
    cell = level_shifter(layout)
    ports = ports_of(layout, cell)
    box = cell.dbbox()
    width = box.right - box.left
    edge = x0 - 1.5
    exits = {net: [] for net in ("AVIN", "VDD", "GND", "PRE_ON4")}
    top = y0
    for index, (_, source, output) in enumerate(SHIFTERS):
        shift_x = snap(x0 + index * (width + 3.0) + box.right)
        shift_y = snap(y0 + index * SHIFTER_RISE - box.bottom)
        sheet.cell.insert(db.CellInstArray(cell.cell_index(), db.Trans(db.Trans.M90, nm(shift_x), nm(shift_y))))
        at = {text: (metal, snap(shift_x - x), snap(shift_y + y)) for text, (metal, x, y) in ports.items()}
        for net in ("AVIN", "VDD", "GND"):
            metal, x, y = at[net]
            exits[net].append(stub(sheet, x, y, edge, metal))
        _, x, y = at["OUT"]
        exits[output] = [band(sheet, "met2", y, edge, x + 0.2)]
        _, x, y = at["IN"]
        if index == 0:
            via(sheet, "met2", "met4", x, y)
            band(sheet, "met4", y, edge - 1.0, x + 0.25, 0.5)
            via(sheet, "met2", "met4", edge - 1.0, y)
            exits[source].append(band(sheet, "met2", y, edge - 1.5, edge - 0.75))
        else:
            sheet.label("met2", source, x, y)
        top = max(top, shift_y + box.top)
    return Rect(edge - 1.5, y0, x0 + len(SHIFTERS) * (width + 3.0), top), exits


def big_caps(sheet, layout, x0, y0):
    """The throttle replicas' hold capacitors (tgl and tgh) and the fine approach's slew capacitor (nfg)
    on one ground plate, their top plates carried down to a channel of exits below."""
    nets = ["GND", "tgl", "tgh", "nfg"]
    channel = Channel(sheet, y0, nets)
    bottom = snap(channel.top + 2.5)
    columns = [[("XCR1", "tgl"), ("XCR2", "tgh")], [("XCR1B", "tgl"), ("XCFG", "nfg")]]
    x = x0 + 4.0
    caps = []
    for column in columns:
        y = bottom
        for row, (name, net) in enumerate(column):
            cap = sheet.place(capacitor(layout, size(name, "w"), size(name, "l")), x, y)
            wire = snap(x - 1.0 - 2.0 * row)
            plate_wire(sheet, cap, wire, channel.y[net])
            channel.land(net, wire)
            caps.append(cap)
            y = snap(y + size(name, "l") + 2.0)
        x = snap(x + max(size(name, "w") for name, _ in column) + 4.0)
    ground_x = x0 - 1.0
    plate = Rect(ground_x - 0.5, bottom - 0.5, max(cap.outline.right for cap in caps) + 0.3,
                 max(cap.outline.top for cap in caps) + 0.3)
    ground_plate(sheet, plate, ground_x, channel)
    edge = x0 - 2.5
    for net in nets:
        channel.reach(net, edge)
    tracks = channel.draw()
    return Rect(edge, y0, plate.right, plate.top), {net: [tracks[net]] for net in nets}


def passives(sheet, layout, x0, y0):
    """The thr recharge resistor, the triode detector's offset resistor and capacitor, and the fine approach's
    slew resistor, over a channel of exits."""
    nets = ["AVIN", "thr", "GH", "gsh", "PRE_ON4", "nfg"]
    channel = Channel(sheet, y0, nets)
    bottom = snap(channel.top + 0.6)
    x, top = x0, bottom
    for name, near, far in (("XRTHR", "AVIN", "thr"), ("XROF", "GH", "gsh"), ("XRFG", "PRE_ON4", "nfg")):
        width, length = size(name, "w"), size(name, "l")
        bends = max(0, math.ceil(length / 14.0) - 1)
        part = resistor(layout, width, length, bends=bends)
        placed = sheet.place(part, snap(x - part.outline.left), snap(bottom - part.outline.bottom))
        first, second = placed["ends"]
        channel.drop(near, first.x, first.y)
        if second.y > first.y + 1.0:
            sheet.rect("met1", second.left, second.top - 0.4, second.right + 1.0, second.top)
            channel.drop(far, second.right + 0.885, second.top - 0.2)
        else:
            channel.drop(far, second.x, second.y)
        x = snap(placed.outline.right + 1.5)
        top = max(top, placed.outline.top)

    # offset capacitor, GH on top and gsh on its own bottom plate
    cap = sheet.place(capacitor(layout, size("XCOF", "w"), size("XCOF", "l")), snap(x + 2.0), snap(bottom + 2.5))
    plate = cap["bottom"]
    sheet.rect("met3", plate.left, channel.y["gsh"] - 0.3, plate.left + 1.0, plate.bottom)
    via(sheet, "met2", "met3", plate.left + 0.5, channel.y["gsh"])
    channel.reach("gsh", plate.left + 0.5)
    wire = snap(plate.right + 2.0)
    plate_wire(sheet, cap, wire, channel.y["GH"])
    channel.land("GH", wire)
    edge = x0 - 2.0
    for net in nets:
        channel.reach(net, edge)
    tracks = channel.draw()
    return Rect(edge, y0, wire + 0.5, max(cap.outline.top, top)), {net: [tracks[net]] for net in nets}


# Trunk widths of the nets that carry GH's current and the supplies. Other trunks are 0.6 um.
WIDE = {"GH": 4.0, "GND": 4.0, "AVIN": 3.0, "thr": 1.5, "VDD": 1.5}


@dataclass
class Block:
    """A block drawn in its own cell, as placed: outline and metal 2 exits in the top cell's coordinates."""

    outline: Rect
    exits: dict


def place_block(top, cell, outline, exits, edge, y, mirror):
    """Place a block's cell with its exit side on edge (its left side, or its right side when mirrored about y)."""
    if mirror:
        shift_x, shift_y = snap(edge + outline.left), snap(y - outline.bottom)
        transform = db.Trans(db.Trans.M90, nm(shift_x), nm(shift_y))
        move = lambda rect: Rect(shift_x - rect.right, rect.bottom + shift_y, shift_x - rect.left, rect.top + shift_y)
    else:
        shift_x, shift_y = snap(edge - outline.left), snap(y - outline.bottom)
        transform = db.Trans(db.Trans.R0, nm(shift_x), nm(shift_y))
        move = lambda rect: rect.moved(shift_x, shift_y)
    top.cell.insert(db.CellInstArray(cell.cell_index(), transform))
    return Block(move(outline), {net: [move(rect) for rect in rects] for net, rects in exits.items()})


def spine_positions(nets, start, step):
    """x of each net's trunk, from start away from the blocks in the direction of step."""
    xs, edge = {}, start
    for net in nets:
        width = WIDE.get(net, 0.6)
        xs[net] = snap(edge + step * width / 2)
        edge = snap(edge + step * (width + 0.7))
    return xs, edge


SPINE_ORDER = ["GND", "AVIN", "VDD", "GH", "IHS", "thr", "ipre", "tgl", "tgh", "nfg", "gsh", "PRE_ON4"]


def spine_order(net):
    return (SPINE_ORDER.index(net), "") if net in SPINE_ORDER else (len(SPINE_ORDER), net)


def renamed(result, names):
    outline, exits, room = result
    return outline, {names.get(net, net): rects for net, rects in exits.items()}, room


def lodge(host, guest):
    """Place a guest block in the room that a host block leaves right of its capacitors, above its gate tracks.
    Nothing of the host is on metal 2 there, so the guest's exits run out under the capacitors."""
    cell, outline, exits, room = host
    guest_cell, guest_outline, guest_exits = guest
    shift_x, shift_y = snap(room.left - guest_outline.left), snap(room.bottom - guest_outline.bottom)
    assert guest_outline.top + shift_y <= room.top, "the guest block is taller than the room"
    cell.insert(db.CellInstArray(guest_cell.cell_index(), db.Trans(db.Trans.R0, nm(shift_x), nm(shift_y))))
    joined = {net: list(rects) for net, rects in exits.items()}
    for net, rects in guest_exits.items():
        joined.setdefault(net, []).extend(rect.moved(shift_x, shift_y) for rect in rects)
    return cell, outline.union(guest_outline.moved(shift_x, shift_y)), joined


def bridge(sheet, net, left, right, y, width):
    """Join a net's trunks of the two spines on metal 4 at height y."""
    columns = rows_within(width, 0.2, 0.2, 0.15)
    for trunk in (left, right):
        line(sheet, "met3", trunk.x, min(trunk.bottom, y - width / 2), max(trunk.top, y + width / 2), trunk.width)
        via(sheet, "met3", "met4", trunk.x, y, columns=columns, rows=columns)
    band(sheet, "met4", y, left.x - width / 2, right.x + width / 2, width)


def columns(layout):
    """The blocks of each column, bottom up, each drawn in its own cell: (cell, outline, exits)."""

    def drawn(name, draw):
        sheet = Sheet(layout, f"hs_core_{name}")
        result = draw(sheet)
        if isinstance(result, Strip):
            return sheet.cell, result.outline, result.exits
        return (sheet.cell,) + tuple(result)

    pre = drawn("pre", lambda sheet: renamed(segment_block(sheet, layout, 0, 0, "XMP", "XMPC", "XMPREF", "ngp{}",
                                                           "PRE_ON{}", "XRP", "XCP"), {"bias": "ipre", "drain": "thr"}))
    discharge = drawn("normal_discharge", lambda sheet: renamed(segment_block(
        sheet, layout, 0, 0, "XMDN", "XMDNC", None, "ngd{}", "NORM_OFF{}", "XRD", "XCD"),
        {"bias": "IHS", "drain": "pdn"}))
    left = [drawn("caps", lambda sheet: big_caps(sheet, layout, 0, 0)),
            lodge(pre, drawn("passives", lambda sheet: passives(sheet, layout, 0, 0))),
            drawn("normal", lambda sheet: normal_charge(sheet, layout, 0, 0))]
    right = [lodge(discharge, drawn("thin", lambda sheet: thin_strip(sheet, layout, 0, 0))),
             drawn("pre_discharge", lambda sheet: renamed(segment_block(
                 sheet, layout, 0, 0, "XMDP", "XMDPC", None, "ngq{}", "PRE_OFF{}", "XRQ", "XCQ", halves=2,
                 dump=("XMQD", "PRE_DUMP")), {"bias": "IHS", "drain": "pdp"})[:2]),
             drawn("thick", lambda sheet: thick_strip(sheet, layout, 0, 0)),
             drawn("shifters", lambda sheet: arm_shifters(sheet, layout, 0, 0))]
    return left, right


def hs_core(layout):
    """The high-side driver core: the big capacitors, the pre-charge array (the passives beside its capacitors) and
    the normal-charge array in a mirrored column on the left; the normal-discharge references (the thin strip
    beside their capacitors), the pre-discharge references, the thick strip and the arm level shifters on the
    right. Each column has its own spine of metal 3 trunks, joined across on metal 4."""
    top = Sheet(layout, "hs_core")
    left, right = columns(layout)

    # the two spines, 2 um apart
    left_nets = sorted({net for _, _, exits in left for net in exits}, key=spine_order)
    right_nets = sorted({net for _, _, exits in right for net in exits}, key=spine_order)
    left_xs, left_end = spine_positions(left_nets, 1.0, 1)
    right_xs, right_end = spine_positions(right_nets, 0.0, -1)
    right_edge = snap(left_end + 2.0 - right_end + 1.0)
    right_xs = {net: snap(x + right_edge - 1.0) for net, x in right_xs.items()}

    # columns, bottom up
    placed = {"left": [], "right": []}
    for side, column, edge, mirror in (("left", left, 0.0, True), ("right", right, right_edge, False)):
        y = 0.0
        for cell, outline, exits in column:
            placed[side].append(place_block(top, cell, outline, exits, edge, y, mirror))
            y = placed[side][-1].outline.top + 4.0
    trunks = {}
    for side, xs in (("left", left_xs), ("right", right_xs)):
        exits = {}
        for block in placed[side]:
            for net, rects in block.exits.items():
                exits.setdefault(net, []).extend(rects)
        trunks[side] = spine(top, exits, xs, WIDE)

    # bridges midway along the stretch where both trunks of a net run, each moved up clear of the one below
    wanted = {}
    for net in [net for net in left_nets if net in right_nets]:
        first, second = trunks["left"][net], trunks["right"][net]
        wanted[net] = (max(first.bottom, second.bottom) + min(first.top, second.top)) / 2
    floor = -math.inf
    for net in sorted(wanted, key=wanted.get):
        width = WIDE.get(net, 0.6)
        y = snap(max(wanted[net], floor + width / 2))
        bridge(top, net, trunks["left"][net], trunks["right"][net], y, width)
        floor = y + width / 2 + 0.7
    for net in ("GH", "AVIN", "VDD", "GND", "IHS", "PRE_ON4"):
        trunk = trunks["left"][net]
        top.label("met3", net, trunk.x, trunk.y)
    return finish(layout, top.cell)

def render(gds, cell, png, width=800):
    """A PNG picture of a cell, at most width pixels wide, in the kit's layer colours."""
    import klayout.lay as lay

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(str(gds), True)
    colours = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"
    if colours.exists():
        view.load_layer_props(str(colours))
    drawn = view.cellview(0).layout().cell(cell)
    view.select_cell_path([drawn.cell_index()], 0)
    view.max_hier()
    box = drawn.dbbox()
    box = box.enlarged(0.03 * max(box.width(), box.height()))
    height = max(1, round(width * box.height() / box.width()))
    view.resize(width, height)
    view.zoom_box(box)
    view.save_image(str(png), width, height)
    return png


CELLS = {"level_shifter": level_shifter, "segment_slice": segment_slice, "hs_core": hs_core}


def write(name, folder):
    folder.mkdir(parents=True, exist_ok=True)
    layout = db.Layout()
    layout.dbu = 0.001
    cell = CELLS[name](layout)
    for other in [each for each in layout.each_cell() if each.cell_index() != cell.cell_index()]:
        if other.parent_cells() == 0:
            other.delete()
    path = folder / f"{name}.gds"
    layout.write(str(path))
    print(path)
    return path


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("cells", nargs="*", default=list(CELLS))
    parser.add_argument("--out", type=Path, default=Path("build/layout"))
    parser.add_argument("--png", action="store_true", help="also write a picture of each cell")
    arguments = parser.parse_args()
    for name in arguments.cells:
        path = write(name, arguments.out)
        if arguments.png:
            print(render(path, name, path.with_suffix(".png")))


if __name__ == "__main__":
    main()
