#!/usr/bin/env python3
"""Layout of rfdac_lobuf (cells/rfdac_lobuf.spice), written to build/gds/rfdac_lobuf.gds."""

from kit import (
    MET1, MET2, MET2_LABEL, MET3, MET3_LABEL, MET4, MET4_LABEL, Mos, Track, label, poly_resistor, mim, rect,
    riser, stack, start, tap_column, tap_row, via1, via_stack, write,
)

ROW_GAP = 0.5        # last track below a row to its diffusion
ZONE_START = 0.7     # a row's diffusion top to its first track

# The block is drawn upside down, inputs at y = 0, and turned over at the end, so that GP and GN
# leave at the bottom edge towards the core and LOP and LON come in at the top. Each half is
# the mirror image of the other about x = MIDDLE, with the P and N nets swapped.
MIDDLE = 52.5

# Line widths against the kit's density limit derated to 125 C, 0.79 mA/um on met1 and met2 and
# 1.92 mA/um on met3 (design notes). The buffer draws up to 7.75 mA (ff_cold, lobuf bench), half
# of it through each side's loads and drains. VDD and each side's drain line are sized for one
# side's 3.9 mA, the VSS lines for one row's share with the rails joining them at both ends.
SUPPLY = 5.0
DRAIN = 5.0
RETURN = 2.5
TAIL = 2.0
NARROW = 0.5
GATE = 0.8
RAIL = 2.7

# Pair: two halves of 60 fingers (2 um, L 0.15), 1.5 um apart with a substrate tap between them.
PAIR_FINGERS = 60
PAIR_GAP = 1.5
# Tail: 113 copies of the VBT diode's 2 um finger pair at L 0.5, as two rows of 57 and 56 copies
# sharing their sources, each row centred under the pair.
TAIL_COPIES = (57, 56)

cell = start("rfdac_lobuf")


def mirrored(x):
    return 2 * MIDDLE - x


def sides(left):
    """The left-half x and its mirror image."""
    return left, mirrored(left)


# input band: terminations between the LO lanes and VSS, the input MIMs over them
TERM_L, TERM_W, TERM_SPACE = 2.24, 5.73, 1.3
term_y = 3.4                       # the terminations' RPM starts at y = 0
lo_lane = Track(term_y - TERM_L / 2 - 2.045, 2.09)
vss_in = Track(term_y + TERM_L / 2 - 0.045, 2.09)
term_pitch = TERM_W + TERM_SPACE
term_centre = MIDDLE - 15.0        # of the four on the left
for index in range(4):
    x = term_centre + (index - 1.5) * term_pitch
    for side_x in sides(x):
        for end in poly_resistor(side_x, term_y, TERM_W, TERM_L):
            via_stack(*end, 1, 2)
lane_span = 4 * term_pitch - TERM_SPACE
for left_x in (term_centre - lane_span / 2,):
    rect(MET2, left_x, lo_lane.y0, left_x + lane_span, lo_lane.y1)
    rect(MET2, mirrored(left_x + lane_span), lo_lane.y0, mirrored(left_x), lo_lane.y1)
vss_in.draw(0, 2 * MIDDLE)

# input MIMs, 22 um (1 pF), top plate on the pair's gate and bottom plate on the pin
CIN = 22.0
cin_y = vss_in.y1 + 1.0
cin_x = MIDDLE - 4.0 - CIN
for x in (cin_x, mirrored(cin_x + CIN)):
    mim(x, cin_y, CIN)
# bottom plate down to the LO lane and the pin
for x0 in (term_centre - 2.0,):
    for a, b in ((x0, x0 + 4.0), (mirrored(x0 + 4.0), mirrored(x0))):
        rect(MET3, a, lo_lane.y0, b, cin_y)
        rect(MET2, a, lo_lane.y0, b, lo_lane.y1)
        via_stack(a, lo_lane.y0, b, lo_lane.y1, 2, 3)

# gate bias resistors from VLI, 10 kohm, between the input MIMs
BIAS_L, BIAS_W = 9.0, 0.35
vli_res_y = cin_y + CIN - BIAS_L / 2 - 2.2
vli_ends = []
for x in sides(MIDDLE - 1.5):
    vli_ends.append(poly_resistor(x, vli_res_y, BIAS_W, BIAS_L))

# tail band, bottom to top
(vli, vdd, vss_a), y = stack(cin_y + CIN + 1.5, [NARROW, SUPPLY, RETURN])
y_row2 = y + ROW_GAP
(vbt2, tail2, vss_b), y = stack(y_row2 + 2 + ZONE_START, [NARROW, TAIL, RETURN])
y_row1 = y + ROW_GAP
(vbt1, tail), y = stack(y_row1 + 2 + ZONE_START, [NARROW, TAIL])
y_pair = y + ROW_GAP
(gates, drains), y = stack(y_pair + 2 + ZONE_START, [GATE, DRAIN], 0.5)

for track in (vdd, vss_a, vbt2, vss_b, vbt1):
    track.draw(0, 2 * MIDDLE)
vli.draw(0, MIDDLE + 1.8)

rows = []
for copies, y_row, vss, gate_line, drain_line in ((TAIL_COPIES[1], y_row2, vss_a, vbt2, tail2),
                                                  (TAIL_COPIES[0], y_row1, vss_b, vbt1, tail)):
    length = 2 * copies * (0.5 + 0.29) + 0.29
    row = Mos(MIDDLE - length / 2, y_row, 2, 0.5, 2 * copies)
    row.down(row.sources, vss)
    row.up(row.drains, drain_line, shared=drain_line is tail)
    row.gates(gate_line)
    drain_line.draw(row.left - 0.5, row.right + 0.5)
    tap_row(row.left, row.right, vss)
    rows.append(row)

# row 2's drains join the tail line through met3 links within the pair's span
for offset in (4.0, 12.0, 20.0):
    for x in sides(MIDDLE - offset):
        riser(x, [tail2, tail], [tail2, tail], half=0.4)
riser(6.0, [vbt2, vbt1], [vbt2, vbt1])

# pair, mirrored halves: xm1 (inp, outn) on the left, xm2 (inn, outp) on the right
pair_length = PAIR_FINGERS * (0.15 + 0.29) + 0.29
halves = []
for x in (MIDDLE - PAIR_GAP / 2 - pair_length, MIDDLE + PAIR_GAP / 2):
    half = Mos(x, y_pair, 2, 0.15, PAIR_FINGERS)
    half.down(half.sources, tail, shared=True)
    half.up(half.drains, drains)
    half.gates(gates)
    halves.append(half)

gate_reach = MIDDLE - 29.5         # each half's gate line meets its riser beyond the pair's outer end
drain_reach = 5.0                  # each half's drain line runs out to its loads
for a, b in ((gate_reach - 0.7, MIDDLE - 0.7),):
    rect(MET2, a, gates.y0, b, gates.y1)
    rect(MET2, mirrored(b), gates.y0, mirrored(a), gates.y1)
for a, b in ((drain_reach, MIDDLE - 0.7),):
    rect(MET2, a, drains.y0, b, drains.y1)
    rect(MET2, mirrored(b), drains.y0, mirrored(a), drains.y1)

# substrate tap between the halves, strapped to VSS through the middle
stub = Track(gates.y0, drains.y1 - gates.y0)
rect(MET2, MIDDLE - 0.4, stub.y0, MIDDLE + 0.4, stub.y1)
tap_column(MIDDLE, y_pair - 0.2, drains.y1, [stub])
riser(MIDDLE, [vss_b, stub], [vss_b, stub], half=0.4)

# input lines on met4 from the MIM top plates to the gate lines
for sign in (1, -1):
    def at(x):
        return x if sign > 0 else mirrored(x)

    a, b = sorted((at(gate_reach - 0.5), at(gate_reach + 0.5)))
    via_stack(a, gates.y0, b, gates.y1, 2, 4)
    rect(MET4, a, cin_y + CIN / 2, b, gates.y1)
    a, b = sorted((at(gate_reach - 0.5), at(cin_x + 1.0)))
    rect(MET4, a, cin_y + CIN / 2 - 1.0, b, cin_y + CIN / 2 + 1.0)

# VLI resistors: lower ends to the top plates on met4, upper ends to the VLI line
for (low, high), sign in zip(vli_ends, (1, -1)):
    via_stack(low[0] - 0.2, low[1], low[2] + 0.2, low[3], 1, 4)
    plate_edge = cin_x + CIN - 0.5 if sign > 0 else mirrored(cin_x + CIN - 0.5)
    a, b = sorted((plate_edge, (low[0] + low[2]) / 2))
    rect(MET4, a, low[1], b, low[3])
    rect(MET1, high[0], high[1], high[2], vli.y1)
    via1((high[0] + high[2]) / 2, vli.y0, vli.y1)

# loads, 2 x 208 ohm a side, across the outer edges beside the output MIMs
LOAD_L, LOAD_W = 2.38, 5.73
load_x = 4.2
load_y0 = drains.y1 + 1.0 + LOAD_W / 2
for index in range(2):
    y_load = load_y0 + index * (LOAD_W + 1.3)
    for sign in (1, -1):
        x = load_x if sign > 0 else mirrored(load_x)
        left_end, right_end = poly_resistor(x, y_load, LOAD_W, LOAD_L, across=True)
        outer, inner = (left_end, right_end) if sign > 0 else (right_end, left_end)
        via_stack(*outer, 1, 3)
        via_stack(*inner, 1, 2)
top_load = load_y0 + LOAD_W + 1.3 + LOAD_W / 2
for sign in (1, -1):
    a, b = sorted(((load_x + 1.14, load_x + 3.32) if sign > 0 else (mirrored(load_x + 3.32), mirrored(load_x + 1.14))))
    rect(MET2, a, drains.y0, b, top_load)
    a, b = sorted((0.2, 2.9) if sign > 0 else (mirrored(2.9), mirrored(0.2)))
    rect(MET3, a, vdd.y0, b, top_load)
    via_stack(a, vdd.y0, b, vdd.y1, 2, 3)

# VSS rails joining the VSS lines at both ends
for x in sides(4.3):
    riser(x, [vss_in, vss_b], [vss_in, vss_a, vss_b], half=1.0)

# output MIMs, 38.6 um (3 pF): bottom plate on the drain, top plate on GP or GN
COUT = 38.6
cout_y = drains.y1 + 1.2
cout_x = MIDDLE - 5.0 - COUT
for x in (cout_x, mirrored(cout_x + COUT)):
    mim(x, cout_y, COUT)
    rect(MET3, x + 1.0, drains.y0, x + COUT - 1.0, cout_y)
    via_stack(x + 1.0, drains.y0, x + COUT - 1.0, drains.y1, 2, 3)

# switch-gate bias resistors from VCM, 10 kohm, between the output MIMs
vcm_res_y = cout_y + COUT - BIAS_L / 2 - 2.2
top_edge = cout_y + COUT + 0.2 + 1.0
vcm = Track(top_edge, NARROW)
vcm.draw(0, MIDDLE + 1.8)
for x, sign in ((MIDDLE - 1.5, 1), (MIDDLE + 1.5, -1)):
    low, high = poly_resistor(x, vcm_res_y, BIAS_W, BIAS_L)
    via_stack(low[0] - 0.2, low[1], low[2] + 0.2, low[3], 1, 4)
    plate_edge = cout_x + COUT - 0.5 if sign > 0 else mirrored(cout_x + COUT - 0.5)
    a, b = sorted((plate_edge, x))
    rect(MET4, a, low[1], b, low[3])
    rect(MET1, high[0], high[1], high[2], vcm.y1)
    via1(x, vcm.y0, vcm.y1)

# GP and GN leave the top plates at the edge
pin = MIDDLE - 8.0
for x in sides(pin):
    rect(MET4, x - 1.0, cout_y + COUT - 2.0, x + 1.0, vcm.y1 + 0.5)

# ports
for x in (0, 2 * MIDDLE):
    label(MET2_LABEL, "VDD", x, vdd.middle)
    label(MET2_LABEL, "VSS", x, vss_b.middle)
for name, track in (("VLI", vli), ("VBT", vbt2), ("VCM", vcm)):
    label(MET2_LABEL, name, 0, track.middle)
label(MET3_LABEL, "LOP", term_centre, lo_lane.middle)
label(MET3_LABEL, "LON", mirrored(term_centre), lo_lane.middle)
label(MET4_LABEL, "GN", pin, vcm.y1)
label(MET4_LABEL, "GP", mirrored(pin), vcm.y1)

# turn the block over, inputs to the top

top = cell.bounding_box()[1][1]
for polygon in cell.polygons:
    polygon.mirror((0, top / 2), (1, top / 2))
for text in cell.labels:
    text.origin = (text.origin[0], top - text.origin[1])

write()
