#!/usr/bin/env python3
"""Layout of rfdac_drv (cells/rfdac_drv.spice), written to build/gds/rfdac_drv.gds."""

from kit import (
    HVTP, MCON, MET1, MET2, MET2_LABEL, MET3, MET3_LABEL, NSDM, NWELL, PSDM, ROW_GAP, TRACK_GAP, VIA1, VIA2,
    ZONE_START, Mos, Track, cuts, label, rect, res_high_po, row_length, start, tap_row, via2, write,
)

WIDTH = 17.5         # the core's column pitch, so that twelve cells abut over the slices
CENTRE = WIDTH / 2   # S meets the core's steal line here
RAIL = 1.5           # VSS and VDD: twelve drivers draw up to 1.11 mA (drv bench at ff_hot), 0.79 mA/um
NMOS_HEIGHT = 2.0    # tallest NMOS finger (output stage)
PMOS_HEIGHT = 4.0    # tallest PMOS finger (output and third stages)
TRACK = 0.4
RESISTOR_WIDTH = 2.85  # xre, w and l as in the schematic
RESISTOR_LENGTH = 5.2
TAP_OFFSET = 0.9     # resistor poly to the VSS rail's middle, for the tap's spacings to the resistor

cell = start("rfdac_drv")

# Floor plan, bottom to top: the edge resistor, VSS rail, NMOS row, a channel of four tracks,
# PMOS row, VDD rail. Every device's diffusion ends at the channel, so the gate straps line up
# along both its sides.
resistor_y = 0.2
vss = Track(resistor_y + RESISTOR_WIDTH + TAP_OFFSET - RAIL / 2, RAIL)
channel_low = vss.y1 + ROW_GAP + NMOS_HEIGHT
rows = [Track(channel_low + ZONE_START + index * (TRACK + TRACK_GAP), TRACK) for index in range(4)]
nand_n1, sb_dn, up_d_range, en_row = rows
channel_high = en_row.y1 + ZONE_START

# The PMOS half is drawn as an NMOS half and then mirrored about the channel's middle, so its
# sources run up to VDD and its drains and gates down into the channel. flipped() gives a
# channel track where the unmirrored drawing meets it.
mirror = channel_low + channel_high


def flipped(track):
    return Track(mirror - track.y1, track.y1 - track.y0)


def row_device(x, finger, fingers, implant, end_gates=False):
    """A device whose diffusion ends at the channel."""
    return Mos(x, channel_low - finger, finger, 0.15, fingers, implant=implant, end_gates=end_gates)


def length(fingers):
    return row_length(0.15, fingers)


# Columns: the NAND's three pairs, the taper and the output stage. The output stage has its gate
# contacts at both ends of the row, so that no gate strip runs beside a drain strip.
nand_en = 0.45
nand_range = nand_en + length(1) + 0.6
nand_d = nand_range + length(1) + 0.6
first = nand_d + length(1) + 0.7
second = first + length(1) + 0.7
third_up = second + length(1) + 0.7
third_dn = third_up + length(2) + 0.7
output = third_dn + length(2) + 1.2

# Edge resistor below VSS: its so head under the output stage, where two drain strips come down
# to it, and its S head under the cell's centre, where S leaves on met3 for the bottom edge.
_, so_head = res_high_po(CENTRE - 1.55, resistor_y + RESISTOR_WIDTH / 2, RESISTOR_WIDTH, RESISTOR_LENGTH, along="x")

# NMOS row
xnd3 = row_device(nand_en, 1.68, 1, NSDM)
xnd2 = row_device(nand_range, 1.68, 1, NSDM)
xnd1 = row_device(nand_d, 0.84, 1, NSDM)
xn1 = row_device(first, 0.75, 1, NSDM)
xn2 = row_device(second, 1.5, 1, NSDM)
xn3p = row_device(third_up, 1.8, 2, NSDM)
xn3n = row_device(third_dn, 1.8, 1, NSDM)
xn4 = row_device(output, 2.0, 10, NSDM, end_gates=True)
rect(NSDM, xnd3.left - 0.15, channel_low - NMOS_HEIGHT - 0.15, xn4.right + 0.15, channel_low + 0.15)

# NAND stack: its inner nodes are joined on met1 beside the diffusion
xnd3.down(xnd3.sources, vss)
for lower, upper in ((xnd3, xnd2), (xnd2, xnd1)):
    bottom = max(lower.bottom, upper.bottom) - 0.06
    rect(MET1, lower.drains[0] - 0.13, bottom, upper.sources[0] + 0.13, channel_low + 0.06)
    rect(MET1, lower.drains[0] - 0.13, lower.bottom - 0.06, lower.drains[0] + 0.13, channel_low + 0.06)
xnd3.gates(en_row)
xnd2.gates(up_d_range)
xnd1.gates(up_d_range)
xnd1.up(xnd1.drains, nand_n1)

for mos, drain, gate in ((xn1, sb_dn, nand_n1), (xn2, nand_n1, sb_dn), (xn3p, up_d_range, nand_n1),
                         (xn3n, sb_dn, nand_n1)):
    mos.down(mos.sources, vss)
    mos.up(mos.drains, drain)
    mos.gates(gate)


def output_stage(mos, rail, gate):
    """Sources to the rail, drains joined by a met1 bar over the gate strap."""
    mos.down(mos.sources, rail)
    mos.gates(gate)
    for x in mos.drains:
        rect(MET1, x - 0.13, mos.bottom - 0.06, x + 0.13, channel_low + 0.6)
    rect(MET1, mos.drains[0] - 0.13, channel_low + 0.3, mos.drains[-1] + 0.13, channel_low + 0.6)


output_stage(xn4, vss, sb_dn)

# Substrate tap under VSS, open where the output's drains pass down to the resistor. The taps'
# implants run to the cell's edges so that they merge with the next cell's.
vss.draw(0, WIDTH)
so_strips = [x for x in xn4.drains if so_head.li[0] + 0.1 <= x <= so_head.li[2] - 0.1]
tap_row(0.2, so_strips[0] - 0.4, vss)
tap_row(so_strips[-1] + 0.4, WIDTH - 0.2, vss)
rect(PSDM, 0, vss.middle - 0.36, WIDTH, vss.middle + 0.36)

# PMOS half, unmirrored
drawn = len(cell.polygons)
vdd = Track(channel_low - PMOS_HEIGHT - ROW_GAP - RAIL, RAIL)
xpd3 = row_device(nand_en, 0.42, 1, PSDM)
xpd2 = row_device(nand_range, 0.42, 1, PSDM)
xpd1 = row_device(nand_d, 0.84, 1, PSDM)
xp1 = row_device(first, 1.5, 1, PSDM)
xp2 = row_device(second, 3.7, 1, PSDM)
xp3p = row_device(third_up, 4.0, 2, PSDM)
xp3n = row_device(third_dn, 3.0, 2, PSDM)
xp4 = row_device(output, 4.0, 8, PSDM, end_gates=True)
rect(PSDM, xpd3.left - 0.15, channel_low - PMOS_HEIGHT - 0.15, xp4.right + 0.15, channel_low + 0.15)

# the hvt devices are off with the supply across them in power-down
rect(HVTP, xp1.left - 0.18, xp1.bottom - 0.18, xp1.right + 0.18, channel_low + 0.18)
rect(HVTP, xp3p.left - 0.18, xp3p.bottom - 0.18, xp3n.right + 0.18, channel_low + 0.18)

for mos, drain, gate in ((xpd3, nand_n1, en_row), (xpd2, nand_n1, up_d_range), (xpd1, nand_n1, up_d_range),
                         (xp1, sb_dn, nand_n1), (xp2, nand_n1, sb_dn), (xp3p, up_d_range, nand_n1),
                         (xp3n, sb_dn, nand_n1)):
    mos.down(mos.sources, vdd)
    mos.up(mos.drains, flipped(drain))
    mos.gates(flipped(gate))
output_stage(xp4, vdd, flipped(up_d_range))

# n-well over the whole width, so that abutted cells share it, with its tap under VDD
vdd.draw(0, WIDTH)
tap_row(0.2, WIDTH - 0.2, vdd, implant=NSDM)
rect(NSDM, 0, vdd.middle - 0.36, WIDTH, vdd.middle + 0.36)
rect(NWELL, 0, vdd.y0, WIDTH, channel_low + 0.18)

for polygon in cell.polygons[drawn:]:
    polygon.mirror((0, mirror / 2), (1, mirror / 2))
vdd = flipped(vdd)

# the output's two drain bars, joined across the channel where both rows have a drain
for x in (xp4.drains[1], xp4.drains[3]):
    rect(MET1, x - 0.13, channel_low + 0.3, x + 0.13, channel_high - 0.3)

# channel tracks
stub = 0.5           # D and RANGE leave their tracks on met3 this far right of their gate strips
for track, x0, x1 in (
    (nand_n1, xnd3.drains[0], xn1.sources[0]),
    (nand_n1, xn2.drains[0], xp3n.sources[-1]),
    (sb_dn, xn1.drains[0], xn2.sources[0]),
    (sb_dn, xn3n.drains[0], xn4.gate_contacts[-1]),
    (up_d_range, xnd2.sources[0], xnd2.sources[0] + stub),
    (up_d_range, xnd1.sources[0], xnd1.sources[0] + stub),
    (up_d_range, xn3p.drains[0], xp4.gate_contacts[-1]),
):
    track.draw(x0 - 0.2, x1 + 0.2)
en_row.draw(0, WIDTH)

for name, mos in (("RANGE", xnd2), ("D", xnd1)):
    x = mos.sources[0] + stub
    rect(MET3, x - 0.2, up_d_range.y0, x + 0.2, vdd.y1)
    via2(x, up_d_range)
    label(MET3_LABEL, name, x, vdd.y1 - 0.25)

# the resistor's heads: so from the output's drains, S on met3 down to the bottom edge
for x in so_strips:
    rect(MET1, x - 0.13, resistor_y + 0.1, x + 0.13, xn4.bottom)
    cuts(MCON, 0.17, 0.19, x - 0.085, resistor_y + 0.15, x + 0.085, resistor_y + RESISTOR_WIDTH - 0.15)

cuts(MCON, 0.17, 0.19, CENTRE - 0.085, resistor_y + 0.3, CENTRE + 0.085, resistor_y + 0.83)
rect(MET1, CENTRE - 0.2, resistor_y + 0.24, CENTRE + 0.2, resistor_y + 1.75)
cuts(VIA1, 0.15, 0.17, CENTRE - 0.075, resistor_y + 1.1, CENTRE + 0.075, resistor_y + 1.57)
rect(MET2, CENTRE - 0.25, resistor_y + 1.0, CENTRE + 0.25, resistor_y + 2.5)
cuts(VIA2, 0.2, 0.2, CENTRE - 0.1, resistor_y + 1.8, CENTRE + 0.1, resistor_y + 2.4)
rect(MET3, CENTRE - 0.2, 0, CENTRE + 0.2, resistor_y + 2.5)

# ports, the supplies at both ends
for x in (0.4, WIDTH - 0.4):
    label(MET2_LABEL, "VSS", x, vss.middle)
    label(MET2_LABEL, "VDD", x, vdd.middle)
label(MET2_LABEL, "EN", 0.4, en_row.middle)
label(MET3_LABEL, "S", CENTRE, 0.25)

write()
