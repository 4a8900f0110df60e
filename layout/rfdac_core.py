#!/usr/bin/env python3
"""Layout of rfdac_core (cells/rfdac_core.spice), written to build/gds/rfdac_core.gds."""

import math
import pathlib

import gdstk

# kit layers, from its KLayout layer table
NWELL = (64, 20)
DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
LICON = (66, 44)
LI = (67, 20)
MCON = (67, 44)
MET1 = (68, 20)
VIA1 = (68, 44)
MET2 = (69, 20)
VIA2 = (69, 44)
MET3 = (70, 20)
NSDM = (93, 44)
PSDM = (94, 20)
NPC = (95, 20)
LVTN = (125, 44)
MET2_LABEL = (69, 5)
MET3_LABEL = (70, 5)

GRID = 0.005
SD = 0.29            # contacted source or drain between two gates
STRAP_GAP = 0.3      # diffusion to the gate strap above it
STRAP = 0.37
TRACK_GAP = 0.3
ROW_GAP = 0.5        # last track below a row to its diffusion
ZONE_START = 0.7     # a row's diffusion top to its first track

# Slices left to right (positions 0 to 11). U0 sits in the middle and U1 and U2 alternate on
# both sides, so every unit's centroid is the array's centre (5.5). In the low range only
# slices 0, 4 and 8 conduct. They sit at positions 6, 3 and 9, so the MSB's two centre on the
# LSB's one (a linear gradient still cancels) and their centroid is half a column off centre.
ORDER = [9, 5, 10, 4, 1, 2, 0, 3, 6, 8, 7, 11]
ALWAYS_ON = {0, 4, 8}

# Line widths for 3.3 mA. The kit's met2 allows 2.8 mA/um average at Tj 90 C (DCCURRENTDENSITY
# of met2 in the hd library's technology LEF), so 3.3 mA needs 1.2 um. Outputs and supplies get 2 um. The switch-gate
# lines carry only the LO's charging current, and each um of them loads the LO buffer, so they
# get the 1.2 um.
WIDE = 2.0
GATE = 1.2
NARROW = 0.5
GATE_GAP = 0.5       # each switch-gate line lies between two VSS lines
OUTPUT_GAP = 1.0     # output pair to the VSS lines on its two sides
SHARED = 0.8         # met by strips from both sides, each with its own via

BODY = 14.5          # a slice column, as wide as its mirror row
PITCH = BODY + 3.0   # the 3 um gap holds a substrate tap, the tail link and bias risers
DUMMY_BODY = 4.0

cell = gdstk.Cell("rfdac_core")


def snap(value):
    return round(round(value / GRID) * GRID, 4)


def rect(layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((snap(x0), snap(y0)), (snap(x1), snap(y1)), layer=layer[0], datatype=layer[1]))


def cuts(layer, size, space, x0, y0, x1, y1):
    """As many cuts as fit in the box, in one line along its longer side."""
    vertical = y1 - y0 >= x1 - x0
    low, length = (y0, y1 - y0) if vertical else (x0, x1 - x0)
    count = max(1, math.floor((length + space) / (size + space) + 1e-6))
    start = snap(low + (length - count * size - (count - 1) * space) / 2)
    middle = snap((x0 + x1) / 2 if vertical else (y0 + y1) / 2)
    for index in range(count):
        at = start + index * (size + space)
        if vertical:
            rect(layer, middle - size / 2, at, middle + size / 2, at + size)
        else:
            rect(layer, at, middle - size / 2, at + size, middle + size / 2)


def label(layer, text, x, y):
    cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=layer[0], texttype=layer[1]))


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


def via2(x, track):
    cuts(VIA2, 0.2, 0.2, x - 0.1, track.y0 + 0.1, x + 0.1, track.y1 - 0.1)


def riser(x, tracks, joined):
    """A met3 line up through tracks, with vias into the joined ones."""
    rect(MET3, x - 0.2, min(t.y0 for t in tracks), x + 0.2, max(t.y1 for t in tracks))
    for track in joined:
        via2(x, track)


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


def tap_column(x, y0, y1):
    """Substrate tap up a column gap, joined to a tap row by diffusion and li."""
    rect(TAP, x - 0.21, y0, x + 0.21, y1)
    rect(PSDM, x - 0.36, y0, x + 0.36, y1)
    cuts(LICON, 0.17, 0.17, x - 0.085, y0 + 0.5, x + 0.085, y1 - 0.1)
    rect(LI, x - 0.085, y0, x + 0.085, y1)


# Floor plan, bottom to top: range-switch tracks and VSS, decoupling row and range switch,
# mirror row, cascode row, steal row, LO row, then the switch-gate and output tracks.
(rvdd, rvcas, vss_low), y = stack(0.0, [NARROW, NARROW, 1.0])
y_decap = y + ROW_GAP
(dcas, vss_decap, dmir, vss), y = stack(y_decap + 10 + ZONE_START, [NARROW, NARROW, NARROW, WIDE])
y_mirror = y + ROW_GAP
(vmir, mid), y = stack(y_mirror + 4 + ZONE_START, [NARROW, SHARED])
y_cascode = y + ROW_GAP
(vcas, vcasr, vss_cascode, tail), y = stack(y_cascode + 1 + ZONE_START, [NARROW, NARROW, NARROW, SHARED])
y_steal = y + ROW_GAP
(sgate, vdd, tail_lo), y = stack(y_steal + 2 + ZONE_START, [NARROW, WIDE, NARROW])
y_lo = y + ROW_GAP
(vss_under, gp, vss_gates, gn, vss_shield), y = stack(y_lo + 2 + ZONE_START, [NARROW, GATE, NARROW, GATE, NARROW], GATE_GAP)
(outp, outn), y = stack(y + OUTPUT_GAP, [WIDE, WIDE])
(vss_top,), top = stack(y + OUTPUT_GAP, [NARROW])

first = DUMMY_BODY + PITCH - BODY
columns = [first + index * PITCH for index in range(len(ORDER))]
gaps = [first - (PITCH - BODY) / 2] + [x + BODY + (PITCH - BODY) / 2 for x in columns]
dummies = [0.0, columns[-1] + PITCH]
left, right = -1.5, dummies[1] + DUMMY_BODY + 1.5
middle = (left + right) / 2

# global lines along the array
for track in (vss_low, vss_decap, vss, vmir, vcas, vcasr, vss_cascode, vdd, vss_under, gp, vss_gates, gn, vss_shield, outp, outn,
              vss_top):
    track.draw(left - 0.5, right + 0.5)

# substrate taps, VSS only
tap_row(left - 0.2, right + 0.2, vss)
for x in [left] + gaps + [right]:
    tap_column(x, vss.middle, top)

# slices
for position, (x, number) in enumerate(zip(columns, ORDER)):
    link = gaps[position + 1]

    mirror = Mos(x + 0.01, y_mirror, 4, 1, 11, end_gates=True)
    mirror.down(mirror.sources, vss, shared=True)
    mirror.up(mirror.drains, mid, shared=True)
    mirror.gates(vmir)
    mid.draw(mirror.left, mirror.right)

    cascode = Mos(x + (BODY - 5.13) / 2, y_cascode, 1, 0.15, 11, end_gates=True)
    cascode.down(cascode.sources, mid, shared=True)
    cascode.up(cascode.drains, tail, shared=True)
    cascode.gates(vcas if number in ALWAYS_ON else vcasr, reach=vcasr)

    steal = Mos(x + (BODY - 10.85) / 2, y_steal, 2, 0.15, 24, lvt=True)
    steal.down(steal.sources, tail, shared=True)
    steal.up(steal.drains, vdd, shared=True)
    steal.gates(sgate)
    sgate.draw(steal.left, steal.right)
    tail.draw(min(steal.left, cascode.left), link + 0.3)

    # LO row, mirrored about the column's centre with P and N swapped
    lo_x = x + (BODY - 10.6) / 2
    nep, lop, lon, nen = (Mos(lo_x + index * 2.85, y_lo, 2, 0.15, 4) for index in range(4))
    for device, drain, gate in ((nep, outn, gp), (lop, outp, gp), (lon, outn, gn), (nen, outp, gn)):
        device.up(device.drains, drain, reach=outn)
        device.gates(gate, reach=gn)
    nep.down(nep.sources, vdd, shared=True)
    nen.down(nen.sources, vdd, shared=True)
    lop.down(lop.sources, tail_lo)
    lon.down(lon.sources, tail_lo)
    tail_lo.draw(lop.left, link + 0.3)

    # tail link over VDD, and the steal gate up to the top edge
    riser(link, [tail, tail_lo], [tail, tail_lo])
    centre = x + BODY / 2
    rect(MET3, centre - 0.2, sgate.y0, centre + 0.2, top + 0.5)
    via2(centre, sgate)
    label(MET3_LABEL, f"s{number}", centre, top + 0.25)

# dummies at the array ends, every terminal on VSS
for x, outer in ((dummies[0], left), (dummies[1], right)):
    dummy = Mos(x + (DUMMY_BODY - 2.05) / 2, y_lo, 2, 0.15, 4)
    dummy.up(dummy.drains, vss_under)
    dummy.gates(vss_under)
    dummy.down(dummy.sources, tail_lo)
    tail_lo.draw(min(outer, dummy.left) - 0.3, max(outer, dummy.right) + 0.3)

# VSS risers join every VSS line and the dummies. VSS lines on both sides of each pair give
# its two lines equal loads. The outputs have none between them and keep 1 um from those
# outside: their capacitance to VSS compresses code 11 (see the design notes).
for x in [left] + [gap - 0.8 for gap in gaps] + [right]:
    joined = [vss_low, vss_decap, vss, vss_cascode, vss_under, vss_gates, vss_shield, vss_top]
    joined += [tail_lo] if x in (left, right) else []
    riser(x, [vss_low, vss_top], joined)

# decoupling: 10 pF on VCAS (12 units) and 2 pF on VMIR (3 units), 10 x 10 um gates
decap_pitch = 11.6
dcas.draw(-0.5, 15 * decap_pitch)
dmir.draw(-0.5, 15 * decap_pitch)
tap_row(-0.2, 15 * decap_pitch - 1.0, vss_low)
for index in range(15):
    decap = Mos(index * decap_pitch, y_decap, 10, 10, 1)
    decap.down(decap.sources, vss_low)
    decap.up(decap.drains, vss, shared=True)
    decap.gates(dmir if 6 <= index < 9 else dcas, reach=dmir)
riser(gaps[3] + 0.8, [dcas, vcas], [dcas, vcas])
riser(gaps[7] + 0.8, [dmir, vmir], [dmir, vmir])

# range switch: inverter, transmission gate and pull-down for the switched cascode line
x = 15 * decap_pitch + 2.0
(range_line, rangeb, vcasr_low), _ = stack(y_decap + 2 + ZONE_START, [NARROW, NARROW, NARROW])
for track in (rvdd, rvcas, range_line, rangeb, vcasr_low):
    track.draw(x - 0.5, right - 2.0)
off = Mos(x, y_decap, 1, 0.15, 1)
off.down(off.sources, vss_low)
off.up(off.drains, vcasr_low)
off.gates(rangeb)
inv_n = Mos(x + 1.6, y_decap, 2, 0.15, 2)
inv_n.down(inv_n.sources, vss_low)
inv_n.up(inv_n.drains, rangeb)
inv_n.gates(range_line)
gate_n = Mos(x + 3.6, y_decap, 2, 0.15, 2)
gate_n.down(gate_n.sources, rvcas)
gate_n.up(gate_n.drains, vcasr_low)
gate_n.gates(range_line)

gate_p = Mos(x + 7.0, y_decap, 2, 0.15, 2, implant=PSDM)
gate_p.down(gate_p.sources, rvcas)
gate_p.up(gate_p.drains, vcasr_low)
gate_p.gates(rangeb)
inv_p = Mos(x + 9.2, y_decap, 2, 0.15, 4, implant=PSDM)
inv_p.down(inv_p.sources, rvdd)
inv_p.up(inv_p.drains, rangeb)
inv_p.gates(range_line)

# rangeb bleeds, their gates down to the opposite rail from both ends
bleed_p = Mos(x + 12.8, y_decap, 2, 4, 1, implant=PSDM, end_gates=True)
bleed_p.down(bleed_p.sources, rvdd)
bleed_n = Mos(x + 24.0, y_decap, 0.42, 4, 1, end_gates=True)
bleed_n.down(bleed_n.sources, vss_low)
for device, rail in ((bleed_p, vss_low), (bleed_n, rvdd)):
    device.up(device.drains, rangeb)
    for c in device.gate_contacts:
        rect(MET1, c - 0.13, rail.y0, c + 0.13, device.gate + 0.29)
        via1(c, rail.y0, rail.y1)

# n-well tap to VDD
ntap = x + 19.2
rect(TAP, ntap - 0.21, y_decap, ntap + 0.21, y_decap + 2)
rect(NSDM, ntap - 0.35, y_decap - 0.15, ntap + 0.35, y_decap + 2.15)
cuts(LICON, 0.17, 0.17, ntap - 0.085, y_decap + 0.06, ntap + 0.085, y_decap + 1.94)
rect(LI, ntap - 0.085, y_decap - 0.02, ntap + 0.085, y_decap + 2.02)
cuts(MCON, 0.17, 0.19, ntap - 0.085, y_decap, ntap + 0.085, y_decap + 2)
rect(MET1, ntap - 0.13, rvdd.y0, ntap + 0.13, y_decap + 2.06)
via1(ntap, rvdd.y0, rvdd.y1)
rect(NWELL, x + 6.4, y_decap - 0.6, ntap + 0.8, y_decap + 3.4)

riser(gaps[10] + 0.8, [rvcas, vcas], [rvcas, vcas])
riser(gaps[11] + 0.8, [vcasr_low, vcasr], [vcasr_low, vcasr])
riser(gaps[12] + 0.8, [rvdd, vdd], [rvdd, vdd])

# ports
label(MET2_LABEL, "vdd", left, vdd.middle)
label(MET2_LABEL, "vss", left, vss.middle)
label(MET2_LABEL, "vmir", left, vmir.middle)
label(MET2_LABEL, "vcas", left, vcas.middle)
label(MET2_LABEL, "range", x, range_line.middle)
for name, track in (("gp", gp), ("gn", gn), ("outp", outp), ("outn", outn)):
    label(MET2_LABEL, name, middle, track.middle)

library = gdstk.Library(unit=1e-6, precision=1e-9)
library.add(cell)
out = pathlib.Path("build/gds/rfdac_core.gds")
out.parent.mkdir(parents=True, exist_ok=True)
library.write_gds(out)
(x0, y0), (x1, y1) = cell.bounding_box()
print(f"{out}: {x1 - x0:.1f} x {y1 - y0:.1f} um")
