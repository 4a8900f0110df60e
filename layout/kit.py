"""The kit's layers and rules, and the drawing steps that every block's layout script shares.

Layer numbers are from the kit's KLayout layer table (libs.tech/klayout/tech/sky130A.lyp), and
the sizes and spaces from its Magic technology file and KLayout deck. A script calls start()
with its cell's name, draws with the functions below, and calls write() at its end.
"""

import collections
import math
import pathlib

import gdstk

# layers
DNWELL = (64, 18)
NWELL = (64, 20)
DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
POLY_RES = (66, 13)   # poly resistor marker, over the body between its contacts
LICON = (66, 44)
LI = (67, 20)
MCON = (67, 44)
MET1 = (68, 20)
VIA1 = (68, 44)
MET2 = (69, 20)
VIA2 = (69, 44)
MET3 = (70, 20)
VIA3 = (70, 44)
MET4 = (71, 20)
VIA4 = (71, 44)
MET5 = (72, 20)
CAPM = (89, 44)       # MIM top plate over metal 3
RPM = (86, 20)        # high-sheet poly implant of res_high_po
NSDM = (93, 44)
PSDM = (94, 20)
NPC = (95, 20)
LVTN = (125, 44)
HVTP = (78, 44)
LI_LABEL = (67, 5)
MET1_LABEL = (68, 5)
MET2_LABEL = (69, 5)
MET3_LABEL = (70, 5)
MET4_LABEL = (71, 5)
MET5_LABEL = (72, 5)
METALS = (MET1, MET2, MET3, MET4, MET5)
VIAS = ((VIA1, 0.15, 0.17, 0.1), (VIA2, 0.2, 0.2, 0.1), (VIA3, 0.2, 0.2, 0.1), (VIA4, 0.8, 0.8, 0.19))

# rules
GRID = 0.005
SD = 0.29            # contacted source or drain between two gates
STRAP_GAP = 0.3      # diffusion to the gate strap above it
STRAP = 0.37         # poly gate strap
VT_MARGIN = 0.18     # lvtn and hvtp beyond the diffusion
TRACK_GAP = 0.3      # met2 to met2
ROW_GAP = 0.5        # last track or rail below a row to its diffusion
ZONE_START = 0.7     # a row's diffusion top to its first track, clear of the gate strap

# res_high_po, as the kit's own generator draws it
RES_HEAD = 2.08      # poly beyond the body at each end, under its contact slots
RES_SLOT = 0.19      # contact slots 0.19 x 2.0 um
RES_SLOT_LENGTH = 2.0
RES_SLOT_PITCH = 0.71
RES_GAP = 0.5        # legs of a meander, poly to poly

_cell = None


def start(name):
    """The cell that the functions below draw into."""
    global _cell
    _cell = gdstk.Cell(name)
    return _cell


def write(path=None):
    """The cell into build/gds/NAME.gds (or path); prints its size."""
    out = pathlib.Path(path or f"build/gds/{_cell.name}.gds")
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(_cell, *_cell.dependencies(True))
    out.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(out)
    (x0, y0), (x1, y1) = _cell.bounding_box()
    print(f"{out}: {x1 - x0:.1f} x {y1 - y0:.1f} um")
    return out


def place(block, x, y):
    """Block build/gds/BLOCK.gds as an instance with its origin at (x, y); returns its outline."""
    reference = gdstk.Reference(gdstk.read_gds(f"build/gds/{block}.gds")[block], (x, y))
    _cell.add(reference)
    return reference.bounding_box()


def snap(value):
    return round(round(value / GRID) * GRID, 4)


def rect(layer, x0, y0, x1, y1):
    _cell.add(gdstk.rectangle((snap(x0), snap(y0)), (snap(x1), snap(y1)), layer=layer[0], datatype=layer[1]))


def cuts(layer, size, space, x0, y0, x1, y1):
    """As many cuts as fit in the box, centred in it; returns the box round the cuts."""
    counts, starts = [], []
    for low, length in ((x0, x1 - x0), (y0, y1 - y0)):
        count = max(1, math.floor((length + space) / (size + space) + 1e-6))
        counts.append(count)
        starts.append(snap(low + (length - count * size - (count - 1) * space) / 2))
    for column in range(counts[0]):
        for row in range(counts[1]):
            x, y = starts[0] + column * (size + space), starts[1] + row * (size + space)
            rect(layer, x, y, x + size, y + size)
    return tuple(starts) + tuple(start + count * size + (count - 1) * space for start, count in zip(starts, counts))


def label(layer, text, x, y):
    _cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=layer[0], texttype=layer[1]))


# met2 tracks and the vias and risers between metals

class Track:
    """A horizontal met2 line."""

    def __init__(self, y0, width):
        self.y0, self.y1 = snap(y0), snap(y0 + width)
        self.middle = snap(y0 + width / 2)

    def draw(self, x0, x1):
        rect(MET2, x0, self.y0, x1, self.y1)


def stack(y, widths, gap=TRACK_GAP):
    """Tracks upwards from y; returns them and the y above the last."""
    tracks = []
    for width in widths:
        tracks.append(Track(y, width))
        y = tracks[-1].y1 + gap
    return tracks, y - gap


def via1(x, y0, y1):
    cuts(VIA1, 0.15, 0.17, x - 0.075, y0 + 0.09, x + 0.075, y1 - 0.09)


def via2(x, track, half=0.2):
    cuts(VIA2, 0.2, 0.2, x - half + 0.1, track.y0 + 0.1, x + half - 0.1, track.y1 - 0.1)


def riser(x, tracks, joined, half=0.2):
    """A met3 line up through tracks, with vias into the joined ones."""
    rect(MET3, x - half, min(t.y0 for t in tracks), x + half, max(t.y1 for t in tracks))
    for track in joined:
        via2(x, track, half)


def via_stack(x0, y0, x1, y1, low, high):
    """The box on every metal from low to high (1 to 5), with as many cuts between each pair as fit."""
    for level in range(low, high + 1):
        rect(METALS[level - 1], x0, y0, x1, y1)
    for level in range(low, high):
        layer, size, space, inset = VIAS[level - 1]
        cuts(layer, size, space, x0 + inset, y0 + inset, x1 - inset, y1 - inset)


def top_strap(x0, y0, x1, y1):
    """Met4 and met5 over the box, joined by rows of via4 3.2 um apart."""
    rect(MET4, x0, y0, x1, y1)
    rect(MET5, x0, y0, x1, y1)
    for row in range(math.floor((y1 - y0 - 0.62) / 3.2) + 1):
        cuts(VIA4, 0.8, 0.8, x0 + 0.31, y0 + 0.31 + row * 3.2, x1 - 0.31, y0 + 1.11 + row * 3.2)


def to_strap(x, track):
    """Via2 and via3 arrays from a met2 line up to a met4 strap over it."""
    riser(x, [track], [], half=0.5)
    via2(x, track, half=0.4)
    cuts(VIA3, 0.2, 0.2, x - 0.3, track.y0 + 0.1, x + 0.3, track.y1 - 0.1)


# transistors

def contact_column(x, y0, y1):
    """Licon, li and mcon up a 0.17 um column over diffusion or tap from y0 to y1."""
    cuts(LICON, 0.17, 0.17, x - 0.085, y0 + 0.06, x + 0.085, y1 - 0.06)
    rect(LI, x - 0.085, y0 - 0.02, x + 0.085, y1 + 0.02)
    cuts(MCON, 0.17, 0.19, x - 0.085, y0, x + 0.085, y1)


def gate_contact(x, strap, mcon=True):
    """A poly contact on the gate strap from strap up, with its li pad and mcon."""
    rect(LICON, x - 0.085, strap + 0.1, x + 0.085, strap + 0.27)
    rect(LI, x - 0.175, strap + 0.1, x + 0.175, strap + 0.27)
    if mcon:
        rect(MCON, x - 0.085, strap + 0.1, x + 0.085, strap + 0.27)


def row_length(l, fingers):
    """The diffusion's length of a row of fingers of gate length l."""
    return fingers * (l + SD) + SD


class Mos:
    """A row of fingers from x, diffusion from y to y + w, with the gate strap above.

    Sources are the even contacts and drains the odd ones. Source strips run down,
    drain strips and gate contacts run up. Gate contacts sit at the source positions, or
    with end_gates beyond both ends of the row, clear of the drain strips."""

    def __init__(self, x, y, w, l, fingers, implant=NSDM, lvt=False, hvt=False, end_gates=False):
        pitch = l + SD
        self.left, self.right = x, x + fingers * pitch + SD
        self.bottom, self.top = y, y + w
        rect(DIFF, x, y, self.right, self.top)
        rect(implant, x - 0.15, y - 0.15, self.right + 0.15, self.top + 0.15)
        for layer, wanted in ((LVTN, lvt), (HVTP, hvt)):
            if wanted:
                rect(layer, x - VT_MARGIN, y - VT_MARGIN, self.right + VT_MARGIN, self.top + VT_MARGIN)

        # gates and their strap
        strap = self.top + STRAP_GAP
        overhang = 0.8 if end_gates else 0.1
        rect(POLY, x - overhang, strap, self.right + overhang, strap + STRAP)
        rect(NPC, x - overhang, strap, self.right + overhang, strap + STRAP)
        for finger in range(fingers):
            gate = x + SD + finger * pitch
            rect(POLY, gate, y - 0.13, gate + l, strap)

        # source and drain contacts up to li and mcon
        contacts = [snap(x + SD / 2 + index * pitch) for index in range(fingers + 1)]
        for c in contacts:
            contact_column(c, y, self.top)
        self.sources, self.drains = contacts[0::2], contacts[1::2]

        # gate contacts over the strap
        self.gate_contacts = [x - 0.5, self.right + 0.5] if end_gates else self.sources
        for c in self.gate_contacts:
            gate_contact(c, strap)
        self.gate = strap + 0.04

    def down(self, xs, track, reach=None, shared=False):
        """Source strips down into a track; a shared track is met from both sides, so stop at its middle."""
        end = track.middle + 0.07 if shared else (reach or track).y0
        for x in xs:
            rect(MET1, x - 0.13, end, x + 0.13, self.top + 0.06)
            via1(x, max(end, track.y0), track.y1)

    def up(self, xs, track, reach=None, shared=False):
        end = track.middle - 0.07 if shared else (reach or track).y1
        for x in xs:
            rect(MET1, x - 0.13, self.bottom - 0.06, x + 0.13, end)
            via1(x, track.y0, min(end, track.y1))

    def gates(self, track, reach=None):
        for x in self.gate_contacts:
            rect(MET1, x - 0.13, self.gate, x + 0.13, (reach or track).y1)
            via1(x, track.y0, track.y1)


# taps and wells

def tap_row(x0, x1, track, implant=PSDM):
    """A tap under a supply track, joined to it by the source strips that cross it: substrate
    (PSDM) under VSS, or n-well (NSDM) under VDD."""
    middle = track.middle
    rect(TAP, x0, middle - 0.21, x1, middle + 0.21)
    rect(implant, x0 - 0.15, middle - 0.36, x1 + 0.15, middle + 0.36)
    cuts(LICON, 0.17, 0.17, x0 + 0.1, middle - 0.085, x1 - 0.1, middle + 0.085)
    rect(LI, x0, middle - 0.085, x1, middle + 0.085)
    cuts(MCON, 0.17, 0.19, x0 + 0.06, middle - 0.085, x1 - 0.06, middle + 0.085)
    rect(MET1, x0, middle - 0.2, x1, middle + 0.2)


def tap_column(x, y0, y1, crossings):
    """Substrate tap up a column gap with a met1 strap over it, and vias into each VSS line it crosses.
    The implant passes the tap's ends by 0.15 um, as it does its sides, for the kit's 0.125 um
    enclosure of a tap by psdm."""
    rect(TAP, x - 0.21, y0, x + 0.21, y1)
    rect(PSDM, x - 0.36, y0 - 0.15, x + 0.36, y1 + 0.15)
    cuts(LICON, 0.17, 0.17, x - 0.085, y0 + 0.5, x + 0.085, y1 - 0.1)
    rect(LI, x - 0.085, y0, x + 0.085, y1)
    cuts(MCON, 0.17, 0.19, x - 0.085, y0 + 0.5, x + 0.085, y1 - 0.1)
    rect(MET1, x - 0.3, y0, x + 0.3, y1)
    for track in crossings:
        cuts(VIA1, 0.15, 0.17, x - 0.24, track.y0 + 0.09, x + 0.24, track.y1 - 0.09)


def tap_bar(x0, x1, y):
    """A horizontal substrate tap from y up, met at its ends by the tap columns."""
    middle = y + 0.21
    rect(TAP, x0, y, x1, y + 0.42)
    rect(PSDM, x0, y - 0.15, x1, y + 0.57)
    cuts(LICON, 0.17, 0.17, x0 + 0.5, middle - 0.085, x1 - 0.5, middle + 0.085)
    rect(LI, x0, middle - 0.085, x1, middle + 0.085)


def ntap(x, y0, y1, track):
    """An n-well tap column from y0 to y1 (0.42 um wide), its met1 strip down into a met2 track."""
    rect(TAP, x - 0.21, y0, x + 0.21, y1)
    rect(NSDM, x - 0.35, y0 - 0.15, x + 0.35, y1 + 0.15)
    contact_column(x, y0, y1)
    rect(MET1, x - 0.13, track.y0, x + 0.13, y1 + 0.06)
    via1(x, track.y0, track.y1)


def deep_nwell(x0, y0, x1, y1, metal=("left", "right", "bottom", "top")):
    """Deep n-well over the box, with its n-well ring (0.4 um outside the box, 1.03 um inside) and an
    n-tap ring on li along the ring's middle, up to met1 on the sides named in metal. Devices inside
    keep 1.4 um from the box's edge. Returns the ring's middle (x0, y0, x1, y1)."""
    rect(DNWELL, x0, y0, x1, y1)
    outer = (x0 - 0.4, y0 - 0.4, x1 + 0.4, y1 + 0.4)
    inner = (x0 + 1.03, y0 + 1.03, x1 - 1.03, y1 - 1.03)
    rect(NWELL, outer[0], outer[1], outer[2], inner[1])
    rect(NWELL, outer[0], inner[3], outer[2], outer[3])
    rect(NWELL, outer[0], outer[1], inner[0], outer[3])
    rect(NWELL, inner[2], outer[1], outer[2], outer[3])

    middle = 0.315   # the ring's middle, inside the box's edge
    a0, b0, a1, b1 = x0 + middle, y0 + middle, x1 - middle, y1 - middle
    for tap_layer, half in ((TAP, 0.21), (NSDM, 0.335), (LI, 0.085)):
        rect(tap_layer, a0 - half, b0 - half, a1 + half, b0 + half)
        rect(tap_layer, a0 - half, b1 - half, a1 + half, b1 + half)
        rect(tap_layer, a0 - half, b0 - half, a0 + half, b1 + half)
        rect(tap_layer, a1 - half, b0 - half, a1 + half, b1 + half)
    sides = {
        "bottom": ((a0 - 0.2, b0 - 0.2, a1 + 0.2, b0 + 0.2), (a0 + 0.4, b0 - 0.085, a1 - 0.4, b0 + 0.085)),
        "top": ((a0 - 0.2, b1 - 0.2, a1 + 0.2, b1 + 0.2), (a0 + 0.4, b1 - 0.085, a1 - 0.4, b1 + 0.085)),
        "left": ((a0 - 0.2, b0 - 0.2, a0 + 0.2, b1 + 0.2), (a0 - 0.085, b0 + 0.4, a0 + 0.085, b1 - 0.4)),
        "right": ((a1 - 0.2, b0 - 0.2, a1 + 0.2, b1 + 0.2), (a1 - 0.085, b0 + 0.4, a1 + 0.085, b1 - 0.4)),
    }
    for side, (strip, row) in sides.items():
        cuts(LICON, 0.17, 0.17, *row)
        if side in metal:
            rect(MET1, *strip)
            cuts(MCON, 0.17, 0.19, *row)
    return (a0, b0, a1, b1)


# poly resistors and MIM capacitors

Head = collections.namedtuple("Head", "li metal middle")


def res_high_po(x, y, w, l, along="y", legs=1, gap=RES_GAP, metal=None, split=False):
    """A res_high_po w wide, from the outer end of its first head at (x, y), on the body's middle line.

    The body runs along x or y, and l is the length that Magic extracts. With more than one leg it
    meanders: the legs run out and back in turn, each gap beyond the last (to the right of it along
    y, above it along x), joined by bends of the body's width, so l is the legs' lengths and
    gap - w more for each bend. The marker covers the body between the heads' contact slots.

    Each head is covered with li. With metal it gets mcon and met1 too, the met1 either 0.06 um
    round the mcon ("cuts") or over the head 0.05 um inside its sides and at least 0.29 um wide
    ("head"); without, met1 may cross it and the caller puts mcon where a wire joins it. With split
    the heads' poly is drawn apart from the legs'.

    Returns the first and the last head, each with its li and met1 boxes (x0, y0, x1, y1; met1 None
    without metal) and its middle (x, y)."""
    if along not in ("x", "y") or metal not in (None, "cuts", "head") or legs < 1:
        raise ValueError(f"res_high_po: along={along!r}, metal={metal!r}, legs={legs!r}")

    def place(u0, v0, u1, v1):
        """Along the body (u) and across it (v) to the cell's x and y."""
        x0, y0, x1, y1 = (u0, v0, u1, v1) if along == "x" else (v0, u0, v1, u1)
        return (x + min(x0, x1), y + min(y0, y1), x + max(x0, x1), y + max(y0, y1))

    def box(layer, u0, v0, u1, v1):
        corners = place(u0, v0, u1, v1)
        rect(layer, *corners)
        return corners

    half = w / 2
    pitch = w + gap
    leg = snap((l - (legs - 1) * (gap - w)) / legs)
    bottom, top = RES_HEAD, RES_HEAD + leg
    last = (legs - 1) * pitch
    heads = [(0.0, bottom, -1), (last, top, 1) if legs % 2 else (last, bottom, -1)]

    # legs, bends and the marker
    for index in range(legs):
        v = index * pitch
        u0, u1 = bottom, top
        if not split:
            u0 = 0.0 if index == 0 or (index == legs - 1 and legs % 2 == 0) else bottom
            u1 = top + RES_HEAD if index == legs - 1 and legs % 2 else top
        box(POLY, u0, v - half, u1, v + half)
        if index + 1 < legs:
            b0, b1 = (top - w, top) if index % 2 == 0 else (bottom, bottom + w)
            box(POLY, b0, v - half, b1, v + pitch + half)
    box(POLY_RES, bottom, -half, top, last + half)

    # implants over the body and heads
    far_end = top + RES_HEAD if legs % 2 else top
    side = max(0.2, (1.27 - last - w) / 2)
    box(RPM, -0.2, -half - side, far_end + 0.2, last + half + side)
    box(PSDM, -0.11, -half - 0.11, far_end + 0.11, last + half + 0.11)
    box(NPC, -0.095, -half - 0.095, far_end + 0.095, last + half + 0.095)

    # heads
    slots = max(1, math.floor((w - 0.16 + RES_SLOT_PITCH - RES_SLOT) / RES_SLOT_PITCH + 1e-6))
    first = -((slots - 1) * RES_SLOT_PITCH + RES_SLOT) / 2
    drawn = []
    for v, edge, direction in heads:
        end = edge + direction * RES_HEAD
        slot_end = edge + direction * RES_SLOT_LENGTH
        if split:
            box(POLY, edge, v - half, end, v + half)
        for slot in range(slots):
            across = v + first + slot * RES_SLOT_PITCH
            box(LICON, edge, across, slot_end, across + RES_SLOT)
        li = box(LI, edge - direction * 0.08, v - half, end, v + half)
        met1 = None
        if metal:
            around = cuts(MCON, 0.17, 0.19, *place(edge, v - half + 0.06, slot_end, v + half - 0.06))
            if metal == "cuts":
                met1 = (around[0] - 0.06, around[1] - 0.06, around[2] + 0.06, around[3] + 0.06)
                rect(MET1, *met1)
            if metal == "head":
                width = max(w - 0.1, 0.29)
                met1 = box(MET1, edge - direction * 0.055, v - width / 2, end - direction * 0.03, v + width / 2)
        middle = place(edge + direction * RES_HEAD / 2, v, edge + direction * RES_HEAD / 2, v)
        drawn.append(Head(li, met1, (snap(middle[0]), snap(middle[1]))))
    return drawn


def mim(x, y, side):
    """A cap_mim_m3_1 whose top plate (capm) is side um square from (x, y): a metal 3 bottom plate
    0.2 um round it, via3 over the whole plate and metal 4 over that."""
    rect(CAPM, x, y, x + side, y + side)
    rect(MET3, x - 0.2, y - 0.2, x + side + 0.2, y + side + 0.2)
    cuts(VIA3, 0.2, 0.2, x + 0.3, y + 0.3, x + side - 0.3, y + side - 0.3)
    rect(MET4, x + 0.195, y + 0.195, x + side - 0.195, y + side - 0.195)
