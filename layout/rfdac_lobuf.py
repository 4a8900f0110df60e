#!/usr/bin/env python3
"""Layout of rfdac_lobuf (cells/rfdac_lobuf.spice), written to build/gds/rfdac_lobuf.gds."""

from kit import (
    MET1, MET2, MET2_LABEL, MET3, MET3_LABEL, MET4, MET4_LABEL, RES_HEAD, ROW_GAP, ZONE_START, Mos, Track, label,
    mim, rect, res_high_po, riser, row_length, stack, start, tap_column, tap_row, via1, via_stack, write,
)

GATE_START = 0.34    # the pair's diffusion top to its gate line, which lies over the gate contacts

# We draw the block upside down, inputs at y = 0, and turn it over at the end, so that GP and GN
# leave at the bottom edge towards the core and LOP and LON come in at the top. The right half
# is the mirror image of the left about x = MIDDLE, with the P and N nets swapped.
MIDDLE = 52.5

# Line widths against the kit's density limit derated to 125 C, 0.79 mA/um on met1 and met2 and
# 1.92 mA/um on met3 (design notes). The buffer draws up to 7.9 mA (ff_cold, lobuf bench), half
# of it through each side's loads and drains and half through each tail row. VDD, each VSS line
# and each drain line carry 3.9 mA, and are sized for it fed from one end.
SUPPLY = 5.5
RETURN = 5.5
DRAIN = 5.0
RAIL = 2.7
TAIL = 2.0
GATE = 0.8
NARROW = 0.5

PAIR_FINGERS = 60    # each half, 2 um at L 0.15
PAIR_GAP = 1.5       # between the halves, for a substrate tap
TAIL_COPIES = (57, 56)   # 113 copies of the VBT diode's finger pair in two rows sharing their sources

CIN, COUT = 22.0, 38.6
TERM_L, TERM_W, TERM_SPACE = 2.24, 5.73, 1.3
LOAD_L, LOAD_W = 2.38, 5.73
BIAS_L, BIAS_W = 9.0, 0.35

cell = start("rfdac_lobuf")


def mirrored(x):
    return 2 * MIDDLE - x


def both(x0, x1):
    """The span x0 to x1 on the left and its mirror image on the right."""
    return (x0, x1), (mirrored(x1), mirrored(x0))


def poly_resistor(x, y, w, l, across=False):
    """A res_high_po centred on (x, y), its body along y (along x if across); returns the met1 boxes
    of its two ends, the lower (or left) one first."""
    start = l / 2 + RES_HEAD
    if across:
        heads = res_high_po(x - start, y, w, l, along="x", metal="cuts")
    else:
        heads = res_high_po(x, y - start, w, l, metal="cuts")
    return [head.metal for head in heads]


# terminations, four a side between the LO lane and VSS
term_y = 3.4
lo_lane = Track(term_y - TERM_L / 2 - 2.045, 2.09)
vss_in = Track(term_y + TERM_L / 2 - 0.045, 2.09)
term_pitch = TERM_W + TERM_SPACE
term_middle = MIDDLE - 15.0
for index in range(4):
    x = term_middle + (index - 1.5) * term_pitch
    for centre in (x, mirrored(x)):
        for end in poly_resistor(centre, term_y, TERM_W, TERM_L):
            via_stack(*end, 1, 2)
lane = 4 * term_pitch - TERM_SPACE
for x0, x1 in both(term_middle - lane / 2, term_middle + lane / 2):
    rect(MET2, x0, lo_lane.y0, x1, lo_lane.y1)
vss_in.draw(0, 2 * MIDDLE)

# input MIMs: the bottom plate comes down to the LO lane, where the pin is
cin_y = vss_in.y1 + 1.0
cin_x = MIDDLE - 4.0 - CIN
for (x0, x1), (plate, _) in zip(both(term_middle - 2.0, term_middle + 2.0), both(cin_x, cin_x + CIN)):
    mim(plate, cin_y, CIN)
    rect(MET3, x0, lo_lane.y0, x1, cin_y)
    via_stack(x0, lo_lane.y0, x1, lo_lane.y1, 2, 3)

# VLI resistors between the input MIMs
vli_y = cin_y + CIN - BIAS_L / 2 - 2.2
vli_ends = [poly_resistor(x, vli_y, BIAS_W, BIAS_L) for x in (MIDDLE - 1.5, MIDDLE + 1.5)]

# tail rows, then the pair, bottom to top
(vli, vdd, vss_a), y = stack(cin_y + CIN + 1.5, [NARROW, SUPPLY, RETURN])
y_row2 = y + ROW_GAP
(vbt2, tail2, vss_b), y = stack(y_row2 + 2 + ZONE_START, [NARROW, TAIL, RETURN])
y_row1 = y + ROW_GAP
(vbt1, tail), y = stack(y_row1 + 2 + ZONE_START, [NARROW, TAIL])
y_pair = y + ROW_GAP
(gates, drains), y = stack(y_pair + 2 + GATE_START, [GATE, DRAIN], 0.5)

for track in (vdd, vss_a, vbt2, vss_b, vbt1):
    track.draw(0, 2 * MIDDLE)
vli.draw(0, MIDDLE + 1.8)

for copies, y_row, vss, gate_line, drain_line in ((TAIL_COPIES[1], y_row2, vss_a, vbt2, tail2),
                                                  (TAIL_COPIES[0], y_row1, vss_b, vbt1, tail)):
    length = row_length(0.5, 2 * copies)
    row = Mos(MIDDLE - length / 2, y_row, 2, 0.5, 2 * copies)
    row.down(row.sources, vss)
    row.up(row.drains, drain_line, shared=drain_line is tail)
    row.gates(gate_line)
    drain_line.draw(row.left - 0.5, row.right + 0.5)
    tap_row(row.left, row.right, vss)

# the far row's tail line joins the pair's through met3 links within the pair's span
for offset in (4.0, 12.0, 20.0):
    for x in (MIDDLE - offset, MIDDLE + offset):
        riser(x, [tail2, tail], [tail2, tail], half=0.4)
riser(6.6, [vbt2, vbt1], [vbt2, vbt1])

# pair, xm1 (inp, outn) on the left and xm2 (inn, outp) on the right
pair_length = row_length(0.15, PAIR_FINGERS)
for x in (MIDDLE - PAIR_GAP / 2 - pair_length, MIDDLE + PAIR_GAP / 2):
    half = Mos(x, y_pair, 2, 0.15, PAIR_FINGERS)
    half.down(half.sources, tail, shared=True)
    half.up(half.drains, drains)
    half.gates(gates)

gate_riser = MIDDLE - 29.5         # beyond the pair's outer end, so the input line crosses no drain
drain_end = 5.0                    # under the loads
for x0, x1 in both(gate_riser - 0.7, MIDDLE - 0.7):
    rect(MET2, x0, gates.y0, x1, gates.y1)
for x0, x1 in both(drain_end, MIDDLE - 0.7):
    rect(MET2, x0, drains.y0, x1, drains.y1)

# substrate tap between the halves, strapped to VSS through the middle
stub = Track(gates.y0, drains.y1 - gates.y0)
rect(MET2, MIDDLE - 0.4, stub.y0, MIDDLE + 0.4, stub.y1)
tap_column(MIDDLE, y_pair - 0.2, drains.y1, [stub])
riser(MIDDLE, [vss_b, stub], [vss_b, stub], half=0.4)

# input lines on met4, from the MIM top plates over the tail rows to the gate lines
for x0, x1 in both(gate_riser - 0.5, gate_riser + 0.5):
    via_stack(x0, gates.y0, x1, gates.y1, 2, 4)
    rect(MET4, x0, cin_y + CIN / 2, x1, gates.y1)
for x0, x1 in both(gate_riser - 0.5, cin_x + 1.0):
    rect(MET4, x0, cin_y + CIN / 2 - 1.0, x1, cin_y + CIN / 2 + 1.0)

# VLI resistors: lower ends up to the top plates, upper ends to the VLI line
for (low, high), (x0, x1) in zip(vli_ends, both(cin_x + CIN - 0.5, MIDDLE - 1.5)):
    via_stack(low[0] - 0.2, low[1], low[2] + 0.2, low[3], 1, 4)
    rect(MET4, x0, low[1], x1, low[3])
    rect(MET1, high[0], high[1], high[2], vli.y1)
    via1((high[0] + high[2]) / 2, vli.y0, vli.y1)

# loads across the outer edges beside the output MIMs, two a side, drain end inwards
load_x = 4.2
load_y = drains.y1 + 1.0 + LOAD_W / 2
for y_load in (load_y, load_y + LOAD_W + 1.3):
    for x in (load_x, mirrored(load_x)):
        for end in poly_resistor(x, y_load, LOAD_W, LOAD_L, across=True):
            via_stack(*end, 1, 3)
load_top = load_y + 1.5 * LOAD_W + 1.3
for x0, x1 in both(load_x + 1.14, load_x + 3.32):
    rect(MET2, x0, drains.y0, x1, load_top)
    rect(MET3, x0, drains.y0, x1, load_top)
for x0, x1 in both(0.2, 0.2 + RAIL):
    rect(MET3, x0, vdd.y0, x1, load_top)
    via_stack(x0, vdd.y0, x1, vdd.y1, 2, 3)

# VSS rails joining the VSS lines at both ends, each wide enough for a tail row's current
for x in (4.6, mirrored(4.6)):
    riser(x, [vss_in, vss_b], [vss_in, vss_a, vss_b], half=1.2)

# output MIMs. The bottom plate reaches down over the drain line and out to the loads, so the
# met2 line and the plate share the drain current.
cout_y = drains.y1 + 1.2
cout_x = MIDDLE - 5.0 - COUT
for (x0, x1), (plate, _) in zip(both(drain_end, cout_x + COUT - 1.0), both(cout_x, cout_x + COUT)):
    mim(plate, cout_y, COUT)
    rect(MET3, x0, drains.y0 + 1.0, x1, cout_y)
    via_stack(x0, drains.y0 + 1.0, x1, drains.y1, 2, 3)

# VCM resistors between the output MIMs: lower ends to the top plates, upper ends to VCM
vcm = Track(cout_y + COUT + 1.2, NARROW)
vcm.draw(0, MIDDLE + 1.8)
vcm_y = cout_y + COUT - BIAS_L / 2 - 2.2
for x, (x0, x1) in zip((MIDDLE - 1.5, MIDDLE + 1.5), both(cout_x + COUT - 0.5, MIDDLE - 1.5)):
    low, high = poly_resistor(x, vcm_y, BIAS_W, BIAS_L)
    via_stack(low[0] - 0.2, low[1], low[2] + 0.2, low[3], 1, 4)
    rect(MET4, x0, low[1], x1, low[3])
    rect(MET1, high[0], high[1], high[2], vcm.y1)
    via1(x, vcm.y0, vcm.y1)

# GN and GP leave the top plates at the edge
pin = MIDDLE - 8.0
for x in (pin, mirrored(pin)):
    rect(MET4, x - 1.0, cout_y + COUT - 2.0, x + 1.0, vcm.y1 + 0.5)

# ports
for x in (0, 2 * MIDDLE):
    label(MET2_LABEL, "VDD", x, vdd.middle)
    label(MET2_LABEL, "VSS", x, vss_b.middle)
for name, track in (("VLI", vli), ("VBT", vbt2), ("VCM", vcm)):
    label(MET2_LABEL, name, 0, track.middle)
label(MET3_LABEL, "LOP", term_middle, lo_lane.middle)
label(MET3_LABEL, "LON", mirrored(term_middle), lo_lane.middle)
label(MET4_LABEL, "GN", pin, vcm.y1)
label(MET4_LABEL, "GP", mirrored(pin), vcm.y1)

# turn the block over, inputs to the top
top = cell.bounding_box()[1][1]
for polygon in cell.polygons:
    polygon.mirror((0, top / 2), (1, top / 2))
for text in cell.labels:
    text.origin = (text.origin[0], top - text.origin[1])

write()
