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
VIA3 = (70, 44)
MET4 = (71, 20)
VIA4 = (71, 44)
MET5 = (72, 20)
NSDM = (93, 44)
PSDM = (94, 20)
NPC = (95, 20)
LVTN = (125, 44)
HVTP = (78, 44)
MET2_LABEL = (69, 5)
MET3_LABEL = (70, 5)
MET5_LABEL = (72, 5)

GRID = 0.005
SD = 0.29            # contacted source or drain between two gates
STRAP_GAP = 0.3      # diffusion to the gate strap above it
STRAP = 0.37
TRACK_GAP = 0.3
ROW_GAP = 0.5        # last track below a row to its diffusion
ZONE_START = 0.7     # a row's diffusion top to its first track

# Slices left to right (positions 0 to 11). Each unit's first moment about the centre is zero,
# and the second moments (squared distances in columns) are 45 for U0 and 98 for U1 and U2
# (49 a half unit), the closest that half-integer positions allow, so linear and bowl-shaped
# gradients both cancel. In the low range slices 0, 4 and 8 conduct, at positions 4, 5 and 3,
# so the MSB's two centre on the LSB's one.
ORDER = [5, 1, 9, 8, 0, 4, 6, 2, 10, 11, 3, 7]
ALWAYS_ON = {0, 4, 8}

# Line widths. The kit gives 2.8 mA/um for met1 and met2 at Tj 90 C, which we derate to
# 0.79 mA/um at 125 C (design notes), so VDD, which carries the 3.3 mA stolen at code 00
# indefinitely, is 4.5 um wide. Lines that take a slice's current from strips on both sides
# are 1.5 um wide and a one-sided one 0.8 um, which leaves room for two via1 cuts a strip.
# Outputs and the mirror return get 2 um. The switch-gate lines carry only the LO's charging
# current, and each um of them loads the LO buffer, so they get 1.2 um.
WIDE = 2.0
SUPPLY = 4.5
SHARED = 1.5
CARRIER = 0.8
GATE = 1.2
NARROW = 0.5
GATE_GAP = 0.5       # each switch-gate line lies between two VSS lines
OUTPUT_GAP = 1.0     # output pair to the VSS lines on its two sides

BODY = 14.5          # a slice column, as wide as its mirror row
PITCH = BODY + 3.0   # the 3 um gap holds a substrate tap, the tail link and bias risers
RISER_OFFSET = 1.1   # VSS risers left and bias risers right of a gap's centre, clear of the tail link

cell = gdstk.Cell("rfdac_core")


def snap(value):
    return round(round(value / GRID) * GRID, 4)


def rect(layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((snap(x0), snap(y0)), (snap(x1), snap(y1)), layer=layer[0], datatype=layer[1]))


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


def via2(x, track, half=0.2):
    cuts(VIA2, 0.2, 0.2, x - half + 0.1, track.y0 + 0.1, x + half - 0.1, track.y1 - 0.1)


def riser(x, tracks, joined, half=0.2):
    """A met3 line up through tracks, with vias into the joined ones."""
    rect(MET3, x - half, min(t.y0 for t in tracks), x + half, max(t.y1 for t in tracks))
    for track in joined:
        via2(x, track, half)


def to_strap(x, track):
    """Via2 and via3 arrays from a met2 line up to the met4 return strap."""
    rect(MET3, x - 0.5, track.y0, x + 0.5, track.y1)
    via2(x, track, half=0.4)
    cuts(VIA3, 0.2, 0.2, x - 0.3, track.y0 + 0.1, x + 0.3, track.y1 - 0.1)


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


# Floor plan, bottom to top: range-switch tracks and VSS, decoupling row and range switch,
# mirror return, mirror row, cascode row, steal row, LO row, then the switch-gate and output tracks.
(rvdd, rvcas, vss_low), y = stack(0.0, [NARROW, NARROW, 1.0])
y_decap = y + ROW_GAP
(dcas, vss_decap, dmir, vss), y = stack(y_decap + 10 + ZONE_START, [NARROW, NARROW, NARROW, WIDE])
y_mirror = y + ROW_GAP
(vmir, mid), y = stack(y_mirror + 4 + ZONE_START, [NARROW, SHARED])
y_cascode = y + ROW_GAP
(vcas, vcasr, vss_cascode, tail), y = stack(y_cascode + 1 + ZONE_START, [NARROW, NARROW, NARROW, SHARED])
y_steal = y + ROW_GAP
(sgate, vdd, tail_lo), y = stack(y_steal + 2 + ZONE_START, [NARROW, SUPPLY, CARRIER])
y_lo = y + ROW_GAP
(vss_under, gp, vss_gates, gn, vss_shield), y = stack(y_lo + 2 + ZONE_START, [NARROW, GATE, NARROW, GATE, NARROW], GATE_GAP)
(outp, outn), y = stack(y + OUTPUT_GAP, [WIDE, WIDE])
(vss_top,), top = stack(y + OUTPUT_GAP, [NARROW])

# a dummy column at each end, then the twelve slices, all at one pitch
gaps = [index * PITCH for index in range(len(ORDER) + 3)]
columns = [gap + (PITCH - BODY) / 2 for gap in gaps[:-1]]
numbers = [None] + ORDER + [None]
left, right = gaps[0] - RISER_OFFSET, gaps[-1] + RISER_OFFSET
middle = (gaps[0] + gaps[-1]) / 2

# global lines; the pairs span the slices only
for track in (vss_low, vss_decap, vss, vmir, vcas, vcasr, vss_cascode, vdd, vss_under, vss_gates, vss_shield, vss_top):
    track.draw(left - 0.5, right + 0.5)
for track in (gp, gn, outp, outn):
    track.draw(gaps[1] - 0.5, gaps[-2] + 0.5)

# Mirror return: met4 and met5 over the decoupling and mirror rows, 0.2 ohm from end to end,
# pinned at both ends. Extraction holds the port at its first label alone, so the strap is
# sized to keep the drop within budget from one end.
strap = (left - 0.5, vss_low.y0, right + 0.5, y_mirror + 4)
rect(MET4, *strap)
rect(MET5, *strap)
for row in range(math.floor((strap[3] - strap[1] - 0.62) / 3.2) + 1):
    cuts(VIA4, 0.8, 0.8, strap[0] + 0.31, strap[1] + 0.31 + row * 3.2, strap[2] - 0.31, strap[1] + 1.11 + row * 3.2)

# substrate taps, VSS only: a row under the mirror return, a column in every gap
tap_row(left + 0.3, right - 0.3, vss)
for gap in gaps:
    tap_column(gap, vss.middle, top, [vss_cascode, vss_under, vss_gates, vss_shield, vss_top])

# slices and dummies
for x, number, (left_gap, right_gap) in zip(columns, numbers, zip(gaps, gaps[1:])):
    dummy = number is None
    centre = x + BODY / 2

    mirror = Mos(x + 0.01, y_mirror, 4, 1, 11, end_gates=True)
    mirror.down(mirror.sources, vss, shared=True)
    mirror.up(mirror.drains, mid, shared=True)
    mirror.gates(mid if dummy else vmir)
    margin = 0.8 if dummy else 0.0
    mid.draw(mirror.left - margin, mirror.right + margin)
    for offset in (1.5, BODY / 2, BODY - 1.5):
        to_strap(x + offset, vss)

    cascode = Mos(x + (BODY - 5.13) / 2, y_cascode, 1, 0.15, 11, end_gates=True)
    cascode.down(cascode.sources, mid, shared=True)
    cascode.up(cascode.drains, tail, shared=True)
    if dummy:
        cascode.gates(vss_cascode)
    else:
        cascode.gates(vcas if number in ALWAYS_ON else vcasr, reach=vcasr)

    steal = Mos(x + (BODY - 10.85) / 2, y_steal, 2, 0.15, 24, lvt=True)
    steal.down(steal.sources, tail, shared=True)
    if dummy:
        steal.up(steal.drains, sgate)
    else:
        steal.up(steal.drains, vdd, shared=True)
    steal.gates(sgate)
    sgate.draw(steal.left, steal.right)

    # LO row, mirrored about the column's centre with P and N swapped, in a tap ring
    lo_x = x + (BODY - 10.6) / 2
    nep, lop, lon, nen = (Mos(lo_x + index * 2.85, y_lo, 2, 0.15, 4) for index in range(4))
    tap_bar(left_gap, right_gap, y_lo - 0.87)
    tap_bar(left_gap, right_gap, y_lo + 2 + STRAP_GAP + STRAP + 0.3)

    if dummy:
        for device in (nep, lop, lon, nen):
            device.up(device.drains, vss_under)
            device.gates(vss_under)
            device.down(device.sources, tail_lo)
        tail.draw(min(steal.left, cascode.left), max(steal.right, cascode.right))
        tail_lo.draw(nep.left, nen.right)
        riser(centre, [vss, vss_under], [mid, vss_cascode, tail, sgate, tail_lo, vss_under])
        continue

    for device, drain, gate in ((nep, outn, gp), (lop, outp, gp), (lon, outn, gn), (nen, outp, gn)):
        device.up(device.drains, drain, reach=outn)
        device.gates(gate, reach=gn)
    nep.down(nep.sources, vdd, shared=True)
    nen.down(nen.sources, vdd, shared=True)
    lop.down(lop.sources, tail_lo)
    lon.down(lon.sources, tail_lo)

    # tail link over VDD, two cuts wide, and the steal gate up to the top edge
    tail.draw(min(steal.left, cascode.left), right_gap + 0.5)
    tail_lo.draw(lop.left, right_gap + 0.5)
    riser(right_gap, [tail, tail_lo], [tail, tail_lo], half=0.4)
    rect(MET3, centre - 0.2, sgate.y0, centre + 0.2, top + 0.5)
    via2(centre, sgate)
    label(MET3_LABEL, f"s{number}", centre, top + 0.25)

# VSS risers join every VSS line. VSS lines on both sides of each pair give its two lines
# equal loads. The outputs have none between them and keep 1 um from those outside: their
# capacitance to VSS compresses code 11 (see the design notes).
for x in [left] + [gap - RISER_OFFSET for gap in gaps[1:-1]] + [right]:
    riser(x, [vss_low, vss_top], [vss_low, vss_decap, vss, vss_cascode, vss_under, vss_gates, vss_shield, vss_top])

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
riser(gaps[3] + RISER_OFFSET, [dcas, vcas], [dcas, vcas])
riser(gaps[7] + RISER_OFFSET, [dmir, vmir], [dmir, vmir])

# range switch: inverter, transmission gate and pull-down for the switched cascode line
x = 15 * decap_pitch + 2.0
(range_line, rangeb, vcasr_low, en, enb), _ = stack(y_decap + 2 + ZONE_START, [NARROW] * 5)
for track in (rvdd, rvcas, range_line, rangeb, vcasr_low, en, enb):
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
inv_p = Mos(x + 9.2, y_decap, 2, 0.15, 6, implant=PSDM)
inv_p.down(inv_p.sources, rvdd)
inv_p.up(inv_p.drains, rangeb)
inv_p.gates(range_line)
rect(HVTP, inv_p.left - 0.18, inv_p.bottom - 0.18, inv_p.right + 0.18, inv_p.top + 0.18)

# rangeb bleeds, gated by EN and ENB from both ends
bleed_p = Mos(x + 13.8, y_decap, 2, 4, 1, implant=PSDM, end_gates=True)
bleed_p.down(bleed_p.sources, rvdd)
bleed_p.up(bleed_p.drains, rangeb)
bleed_p.gates(enb)
bleed_n = Mos(x + 25.0, y_decap, 0.42, 4, 1, end_gates=True)
bleed_n.down(bleed_n.sources, vss_low)
bleed_n.up(bleed_n.drains, rangeb)
bleed_n.gates(en)

# n-well tap to VDD
ntap = x + 20.2
rect(TAP, ntap - 0.21, y_decap, ntap + 0.21, y_decap + 2)
rect(NSDM, ntap - 0.35, y_decap - 0.15, ntap + 0.35, y_decap + 2.15)
cuts(LICON, 0.17, 0.17, ntap - 0.085, y_decap + 0.06, ntap + 0.085, y_decap + 1.94)
rect(LI, ntap - 0.085, y_decap - 0.02, ntap + 0.085, y_decap + 2.02)
cuts(MCON, 0.17, 0.19, ntap - 0.085, y_decap, ntap + 0.085, y_decap + 2)
rect(MET1, ntap - 0.13, rvdd.y0, ntap + 0.13, y_decap + 2.06)
via1(ntap, rvdd.y0, rvdd.y1)
rect(NWELL, x + 6.4, y_decap - 0.6, ntap + 0.8, y_decap + 3.4)

riser(gaps[10] + RISER_OFFSET, [rvcas, vcas], [rvcas, vcas])
riser(gaps[11] + RISER_OFFSET, [vcasr_low, vcasr], [vcasr_low, vcasr])
riser(gaps[12] + RISER_OFFSET, [rvdd, vdd], [rvdd, vdd])

# ports, the supplies at both ends
for end in (left, right):
    label(MET2_LABEL, "vdd", end, vdd.middle)
    label(MET5_LABEL, "vss", end, vss.middle)
label(MET2_LABEL, "vmir", left, vmir.middle)
label(MET2_LABEL, "vcas", left, vcas.middle)
for name, track in (("range", range_line), ("en", en), ("enb", enb)):
    label(MET2_LABEL, name, x, track.middle)
for name, track in (("gp", gp), ("gn", gn), ("outp", outp), ("outn", outn)):
    label(MET2_LABEL, name, middle, track.middle)

library = gdstk.Library(unit=1e-6, precision=1e-9)
library.add(cell)
out = pathlib.Path("build/gds/rfdac_core.gds")
out.parent.mkdir(parents=True, exist_ok=True)
library.write_gds(out)
(x0, y0), (x1, y1) = cell.bounding_box()
print(f"{out}: {x1 - x0:.1f} x {y1 - y0:.1f} um")
