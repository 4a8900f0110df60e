#!/usr/bin/env python3
"""Layout of rfdac_core (cells/rfdac_core.spice), written to build/gds/rfdac_core.gds."""

from kit import (
    MET2_LABEL, MET3, MET3_LABEL, MET5_LABEL, NWELL, PSDM, ROW_GAP, STRAP, STRAP_GAP, ZONE_START, Mos, label,
    ntap, rect, riser, stack, start, tap_bar, tap_column, tap_row, to_strap, top_strap, via2, write,
)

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

start("rfdac_core")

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
top_strap(left - 0.5, vss_low.y0, right + 0.5, y_mirror + 4)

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
inv_p = Mos(x + 9.2, y_decap, 2, 0.15, 6, implant=PSDM, hvt=True)
inv_p.down(inv_p.sources, rvdd)
inv_p.up(inv_p.drains, rangeb)
inv_p.gates(range_line)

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
ntap_x = x + 20.2
ntap(ntap_x, y_decap, y_decap + 2, rvdd)
rect(NWELL, x + 6.4, y_decap - 0.6, ntap_x + 0.8, y_decap + 3.4)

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

write()
