"""The kit's layers and rules, and the drawing steps that every block's layout script shares.

Layer numbers are from the kit's KLayout layer table (libs.tech/klayout/tech/sky130A.lyp), and
the sizes and spaces from its Magic technology file and KLayout deck. A script calls start()
with its cell's name, draws with the functions below, and calls write() at its end.
"""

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

# rules
GRID = 0.005
SD = 0.29            # contacted source or drain between two gates
STRAP_GAP = 0.3      # diffusion to the gate strap above it
STRAP = 0.37         # poly gate strap
TRACK_GAP = 0.3      # met2 to met2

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
    library.add(_cell)
    out.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(out)
    (x0, y0), (x1, y1) = _cell.bounding_box()
    print(f"{out}: {x1 - x0:.1f} x {y1 - y0:.1f} um")
    return out


def snap(value):
    return round(round(value / GRID) * GRID, 4)


def rect(layer, x0, y0, x1, y1):
    _cell.add(gdstk.rectangle((snap(x0), snap(y0)), (snap(x1), snap(y1)), layer=layer[0], datatype=layer[1]))


def cuts(layer, size, space, x0, y0, x1, y1):
    """As many cuts as fit in the box, centred in it."""
    counts, starts = [], []
    for low, length in ((x0, x1 - x0), (y0, y1 - y0)):
        count = max(1, math.floor((length + space) / (size + space) + 1e-6))
        counts.append(count)
        starts.append(snap(low + (length - count * size - (count - 1) * space) / 2))
    for column in range(counts[0]):
        for row in range(counts[1]):
            x, y = starts[0] + column * (size + space), starts[1] + row * (size + space)
            rect(layer, x, y, x + size, y + size)


def label(layer, text, x, y):
    _cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=layer[0], texttype=layer[1]))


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


class Mos:
    """A row of fingers from x, diffusion from y to y + w, with the gate strap above.

    Sources are the even contacts and drains the odd ones. Source strips run down,
    drain strips and gate contacts run up. Gate contacts sit at the source positions, or
    with end_gates beyond both ends of the row, clear of the drain strips."""

    def __init__(self, x, y, w, l, fingers, implant=NSDM, lvt=False, end_gates=False):
        pitch = l + SD
        self.left, self.right = x, x + fingers * pitch + SD
        self.bottom, self.top = y, y + w
        rect(DIFF, x, y, self.right, self.top)
        rect(implant, x - 0.15, y - 0.15, self.right + 0.15, self.top + 0.15)
        if lvt:
            rect(LVTN, x - 0.18, y - 0.18, self.right + 0.18, self.top + 0.18)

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
            cuts(LICON, 0.17, 0.17, c - 0.085, y + 0.06, c + 0.085, self.top - 0.06)
            rect(LI, c - 0.085, y - 0.02, c + 0.085, self.top + 0.02)
            cuts(MCON, 0.17, 0.19, c - 0.085, y, c + 0.085, self.top)
        self.sources, self.drains = contacts[0::2], contacts[1::2]

        # gate contacts over the strap
        self.gate_contacts = [x - 0.5, self.right + 0.5] if end_gates else self.sources
        for c in self.gate_contacts:
            rect(LICON, c - 0.085, strap + 0.1, c + 0.085, strap + 0.27)
            rect(LI, c - 0.175, strap + 0.1, c + 0.175, strap + 0.27)
            rect(MCON, c - 0.085, strap + 0.1, c + 0.085, strap + 0.27)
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


def tap_row(x0, x1, track):
    """Substrate tap under a VSS track, joined to it by the source strips that cross it."""
    middle = track.middle
    rect(TAP, x0, middle - 0.21, x1, middle + 0.21)
    rect(PSDM, x0 - 0.15, middle - 0.36, x1 + 0.15, middle + 0.36)
    cuts(LICON, 0.17, 0.17, x0 + 0.1, middle - 0.085, x1 - 0.1, middle + 0.085)
    rect(LI, x0, middle - 0.085, x1, middle + 0.085)
    cuts(MCON, 0.17, 0.19, x0 + 0.06, middle - 0.085, x1 - 0.06, middle + 0.085)
    rect(MET1, x0, middle - 0.2, x1, middle + 0.2)


def tap_column(x, y0, y1, crossings):
    """Substrate tap up a column gap with a met1 strap over it, and vias into each VSS line it crosses."""
    rect(TAP, x - 0.21, y0, x + 0.21, y1)
    rect(PSDM, x - 0.36, y0, x + 0.36, y1)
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
    cuts(LICON, 0.17, 0.17, x - 0.085, y0 + 0.06, x + 0.085, y1 - 0.06)
    rect(LI, x - 0.085, y0 - 0.02, x + 0.085, y1 + 0.02)
    cuts(MCON, 0.17, 0.19, x - 0.085, y0, x + 0.085, y1)
    rect(MET1, x - 0.13, track.y0, x + 0.13, y1 + 0.06)
    via1(x, track.y0, track.y1)


# poly resistor and n-well tap row

def res_high_po(x, y, length, width=2.85):
    """A res_high_po lying along x from x, its body length um between the contact slots.

    The heads are covered with li only, so that met1 may cross them; the caller puts mcon
    where a wire joins a head. Returns the two heads' li boxes (x0, y0, x1, y1), left first.
    Layers and sizes are those of the kit's own generator: 0.19 x 2.0 um slots at a 0.71 um
    pitch across the width, poly 0.08 um past the slots, NPC, PSDM and RPM around the poly."""
    head = 2.08
    x1 = x + length + 2 * head
    rect(POLY, x, y, x1, y + width)
    rect(POLY_RES, x + head, y, x + head + length, y + width)
    rect(NPC, x - 0.095, y - 0.095, x1 + 0.095, y + width + 0.095)
    rect(PSDM, x - 0.11, y - 0.11, x1 + 0.11, y + width + 0.11)
    rect(RPM, x - 0.2, y - 0.2, x1 + 0.2, y + width + 0.2)
    slots = max(1, math.floor((width - 0.53 + 0.52) / 0.71 + 1e-6))
    first = y + (width - (slots - 1) * 0.71 - 0.19) / 2
    heads = []
    for start in (x + 0.08, x1 - head):
        for index in range(slots):
            rect(LICON, start, first + index * 0.71, start + 2.0, first + index * 0.71 + 0.19)
        box = (start - 0.08, y, start + 2.08, y + width)
        rect(LI, *box)
        heads.append(box)
    return heads


def ntap_row(x0, x1, track):
    """N-well tap under a VDD track, joined to it by the source strips that cross it."""
    middle = track.middle
    rect(TAP, x0, middle - 0.21, x1, middle + 0.21)
    rect(NSDM, x0 - 0.15, middle - 0.36, x1 + 0.15, middle + 0.36)
    cuts(LICON, 0.17, 0.17, x0 + 0.1, middle - 0.085, x1 - 0.1, middle + 0.085)
    rect(LI, x0, middle - 0.085, x1, middle + 0.085)
    cuts(MCON, 0.17, 0.19, x0 + 0.06, middle - 0.085, x1 - 0.06, middle + 0.085)
    rect(MET1, x0, middle - 0.2, x1, middle + 0.2)


# poly resistors, MIM capacitors and via stacks, first drawn for the LO buffer

RES_HEAD = 2.08      # poly beyond a res_high_po body at each end, under its contact slots
RES_SLOT = 0.19      # the kit's resistor contact, 0.19 x 2.0 um
RES_SLOT_PITCH = 0.71
METALS = (MET1, MET2, MET3, MET4, MET5)
VIAS = ((VIA1, 0.15, 0.17, 0.1), (VIA2, 0.2, 0.2, 0.1), (VIA3, 0.2, 0.2, 0.1), (VIA4, 0.8, 0.8, 0.19))


def poly_resistor(x, y, w, l, across=False):
    """A res_high_po centred on (x, y), its body l long along y (along x if across) and w wide.

    Returns the met1 boxes of its two ends, (x0, y0, x1, y1) each, the lower (or left) one first.
    The body is the resistor marker between the contact heads, as the kit's extraction reads it."""

    def box(layer, u0, v0, u1, v1):
        if across:
            rect(layer, x + u0, y + v0, x + u1, y + v1)
        else:
            rect(layer, x + v0, y + u0, x + v1, y + u1)
        return (x + u0, y + v0, x + u1, y + v1) if across else (x + v0, y + u0, x + v1, y + u1)

    half, end = w / 2, l / 2 + RES_HEAD
    box(POLY, -end, -half, end, half)
    box(POLY_RES, -l / 2, -half, l / 2, half)
    box(PSDM, -end - 0.11, -half - 0.11, end + 0.11, half + 0.11)
    box(NPC, -end - 0.095, -half - 0.095, end + 0.095, half + 0.095)
    box(RPM, -end - 0.2, -max(half + 0.2, 0.635), end + 0.2, max(half + 0.2, 0.635))

    slots = max(1, math.floor((w - 0.16 + RES_SLOT_PITCH - RES_SLOT) / RES_SLOT_PITCH + 1e-6))
    first = -(slots * RES_SLOT + (slots - 1) * (RES_SLOT_PITCH - RES_SLOT)) / 2
    mcon_columns = max(1, math.floor((w - 0.12 + 0.19) / 0.36 + 1e-6))
    mcon_first = -(mcon_columns * 0.17 + (mcon_columns - 1) * 0.19) / 2
    ends = []
    for sign in (-1, 1):
        inner, outer = sign * l / 2, sign * (l / 2 + 2.0)
        u0, u1 = min(inner, outer), max(inner, outer)
        for slot in range(slots):
            v = snap(first + slot * RES_SLOT_PITCH)
            box(LICON, u0, v, u1, v + RES_SLOT)
        into_body = inner - sign * 0.08
        box(LI, min(sign * end, into_body), -half, max(sign * end, into_body), half)
        for row in range(6):
            u = snap(u0 + 0.015 + row * 0.36)
            for column in range(mcon_columns):
                v = snap(mcon_first + column * 0.36)
                box(MCON, u, v, u + 0.17, v + 0.17)
        ends.append(box(MET1, u0 - 0.045, mcon_first - 0.06, u1 + 0.045, -mcon_first + 0.06))
    return ends


def mim(x, y, side):
    """A cap_mim_m3_1 whose top plate (capm) is side um square from (x, y): a metal 3 bottom plate
    0.2 um round it, via3 over the whole plate and metal 4 over that."""
    rect(CAPM, x, y, x + side, y + side)
    rect(MET3, x - 0.2, y - 0.2, x + side + 0.2, y + side + 0.2)
    cuts(VIA3, 0.2, 0.2, x + 0.3, y + 0.3, x + side - 0.3, y + side - 0.3)
    rect(MET4, x + 0.195, y + 0.195, x + side - 0.195, y + side - 0.195)


def via_stack(x0, y0, x1, y1, low, high):
    """The box on every metal from low to high (1 to 5), with as many cuts between each pair as fit."""
    for level in range(low, high + 1):
        rect(METALS[level - 1], x0, y0, x1, y1)
    for level in range(low, high):
        layer, size, space, inset = VIAS[level - 1]
        cuts(layer, size, space, x0 + inset, y0 + inset, x1 - inset, y1 - inset)

# poly resistors and deep n-well

RES_GAP = 0.5        # legs of a meander, poly to poly


def _res_head(x, y, width, direction):
    """A res_high_po head from the body's end at y, away from the body (direction +1 up, -1 down)."""
    far = y + direction * RES_HEAD
    rect(POLY, x - width / 2, min(y, far), x + width / 2, max(y, far))
    slots = [0.0] if width < 1.0 else [-0.355, 0.355]
    for offset in slots:
        rect(LICON, x + offset - RES_SLOT / 2, min(y, far - direction * 0.08), x + offset + RES_SLOT / 2, max(y, far - direction * 0.08))
    inner = y - direction * 0.08
    rect(LI, x - width / 2, min(inner, far), x + width / 2, max(inner, far))
    metal = max(width - 0.1, 0.29)
    rect(MET1, x - metal / 2, min(inner + direction * 0.025, far - direction * 0.03), x + metal / 2, max(inner + direction * 0.025, far - direction * 0.03))
    cuts(MCON, 0.17, 0.19, x - width / 2 + 0.04, min(y, far - direction * 0.08), x + width / 2 - 0.04, max(y, far - direction * 0.08))
    return snap(x), snap((y + far) / 2)


def meander_resistor(x, y, width, length, legs=1, gap=RES_GAP):
    """res_high_po from its first head at (x, y): legs upwards and downwards in turn, joined by bends
    of the body's own width, each leg gap from the next to its right.

    length is the l that Magic extracts: the legs' lengths, and gap - width more for each bend. The
    body (POLY_RES) starts RES_HEAD above y. Returns the centres of the two heads' met1, first and
    last."""
    pitch = width + gap
    leg = snap((length - (legs - 1) * (gap - width)) / legs)
    bottom = y + RES_HEAD
    top = bottom + leg
    for index in range(legs):
        centre = x + index * pitch
        rect(POLY, centre - width / 2, bottom, centre + width / 2, top)
        if index + 1 < legs:
            at_top = index % 2 == 0
            y0, y1 = (top - width, top) if at_top else (bottom, bottom + width)
            rect(POLY, centre - width / 2, y0, centre + pitch + width / 2, y1)
    rect(POLY_RES, x - width / 2, bottom, x + (legs - 1) * pitch + width / 2, top)
    first = _res_head(x, bottom, width, -1)
    last_x = x + (legs - 1) * pitch
    last = _res_head(last_x, top, width, 1) if legs % 2 else _res_head(last_x, bottom, width, -1)

    # implants over the whole body and heads
    x0, x1 = x - width / 2, last_x + width / 2
    y0 = bottom - RES_HEAD
    y1 = top + RES_HEAD if legs % 2 else top
    side = max(0.2, (1.27 - (x1 - x0)) / 2)
    rect(RPM, x0 - side, y0 - 0.2, x1 + side, y1 + 0.2)
    rect(PSDM, x0 - 0.11, y0 - 0.11, x1 + 0.11, y1 + 0.11)
    rect(NPC, x0 - 0.095, y0 - 0.095, x1 + 0.095, y1 + 0.095)
    return first, last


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
