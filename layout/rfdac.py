#!/usr/bin/env python3
"""Layout of the whole IP, rfdac (cells/rfdac.spice): the four drawn blocks and the straps between them."""

from kit import (
    MET2, MET2_LABEL, MET3, MET3_LABEL, MET4, MET4_LABEL, MET5, MET5_LABEL, VIA2, VIA4, cuts, label, place, rect,
    start, via_stack, write,
)

start("rfdac")

# Floor plan. The core sits at its own origin, the bias left of it across a gap that holds the
# VSS star and the lines between the two, the drivers in a row on the core's slice columns and
# the LO buffer above the array's centre, with the GP and GN pads between them.
GAP = 14.0
CORE_LEFT, CORE_RIGHT, CORE_TOP = -1.6, 246.6, 57.8
BIAS_X = CORE_LEFT - GAP - 132.7
BIAS_RIGHT = CORE_LEFT - GAP
DRIVER_Y = CORE_TOP + 1.0
PITCH = 17.5
CENTRE = 122.5
BUFFER_X, BUFFER_Y = CENTRE - 52.5, 91.0
BOTTOM, RIGHT, LEFT = -14.5, 258.0, BIAS_X - 3.7

place("rfdac_core", 0, 0)
place("rfdac_bias", BIAS_X, 0)
place("rfdac_lobuf", BUFFER_X, BUFFER_Y)

# Slices left to right, as the core's ORDER; 0, 4 and 8 conduct in the low range too.
ORDER = [5, 1, 9, 8, 0, 4, 6, 2, 10, 11, 3, 7]
ALWAYS_ON = {0, 4, 8}
drivers = {}
for position, number in enumerate(ORDER):
    x = PITCH * (position + 1)
    place("rfdac_drv", x, DRIVER_Y)
    drivers[number] = x

# driver rails, from the driver's own layout
D_VSS = (DRIVER_Y + 3.2, DRIVER_Y + 4.7)
D_EN = (DRIVER_Y + 10.0, DRIVER_Y + 10.4)
D_VDD = (DRIVER_Y + 15.6, DRIVER_Y + 17.1)
D_TOP = DRIVER_Y + 17.1
ROW_LEFT, ROW_RIGHT = PITCH, PITCH * 13


def via2_at(x, y):
    """One via2 with its met2 and met3 pads."""
    rect(MET2, x - 0.2, y - 0.2, x + 0.2, y + 0.2)
    rect(MET3, x - 0.2, y - 0.2, x + 0.2, y + 0.2)
    cuts(VIA2, 0.2, 0.2, x - 0.1, y - 0.1, x + 0.1, y + 0.1)


def via3_box(x0, y0, x1, y1):
    via_stack(x0, y0, x1, y1, 3, 4)


# Steal straps: each driver's S straight down onto its slice's steal riser, all twelve alike.
for number, x in drivers.items():
    centre = x + 8.75
    rect(MET3, centre - 0.2, CORE_TOP - 0.5, centre + 0.2, DRIVER_Y + 1.0)
    label(MET3_LABEL, f"s{number}", centre, CORE_TOP + 0.5)

# Data and range lines above the driver row, met2, entered from the right edge, with a VDD
# line between each two so that a data edge doesn't kick RANGE. Each driver's D and RANGE
# inputs come up on met3 to their line. The always-on slices' RANGE goes to VDD.
D0_LINE, RANGE_LINE, D1_LINE = (D_TOP + 0.3, D_TOP + 0.8), (D_TOP + 1.7, D_TOP + 2.2), (D_TOP + 3.1, D_TOP + 3.6)
SHIELDS = [(D_TOP + 1.1, D_TOP + 1.4), (D_TOP + 2.5, D_TOP + 2.8)]
lines = {"range": RANGE_LINE, "d0": D0_LINE, "d1": D1_LINE}
starts = {}
for number, x in drivers.items():
    bit = "d0" if number < 4 else "d1"
    data, ranged = x + 3.76, x + 2.425
    rect(MET3, data - 0.2, D_TOP - 0.5, data + 0.2, lines[bit][1])
    via2_at(data, sum(lines[bit]) / 2)
    starts[bit] = min(starts.get(bit, data), data)
    if number in ALWAYS_ON:
        via2_at(ranged, sum(D_VDD) / 2)
    else:
        rect(MET3, ranged - 0.2, D_TOP - 0.5, ranged + 0.2, RANGE_LINE[1])
        via2_at(ranged, sum(RANGE_LINE) / 2)
        starts["range"] = min(starts.get("range", ranged), ranged)
for name, (y0, y1) in lines.items():
    rect(MET2, starts[name] - 0.3, y0, RIGHT, y1)
    label(MET2_LABEL, name, RIGHT - 0.3, (y0 + y1) / 2)

# D0 drives four drivers and D1 eight, so D0 carries a met3 pad under a met4 plate on VDD,
# right of the buffer, which gives the two bits one load and keeps their skew off the source's
# resistance.
D0_PAD = (199.0, D_TOP + 4.5, 199.0 + 28.0, D_TOP + 9.5)
via2_at(D0_PAD[0] + 0.5, sum(D0_LINE) / 2)
rect(MET3, D0_PAD[0] + 0.3, sum(D0_LINE) / 2 - 0.2, D0_PAD[0] + 0.7, D0_PAD[1])
rect(MET3, *D0_PAD)
rect(MET4, D0_PAD[0] - 0.5, D0_PAD[1] - 0.5, RIGHT - 0.5, D0_PAD[3] + 0.5)

# Gate straps: GN and GP leave the buffer's bottom edge on met4 and come down, mirrored about
# the array's centre, to the centre of the core's gate lines, under the buffer's VSS plate. Each
# carries a pad under that plate, which holds both lines at the load that the buffer's and the
# bias's benches assume.
GN_LINE, GP_LINE = (48.3, 49.5), (45.6, 46.8)
PAD = (81.0, 89.0)
PAD_WIDTHS = {"gn": 30.0, "gp": 30.0}
for name, side, line in (("gn", -1, GN_LINE), ("gp", 1, GP_LINE)):
    stub, drop = CENTRE + side * 8.0, CENTRE + side * 6.5
    rect(MET4, stub - 1.0, PAD[0], stub + 1.0, BUFFER_Y + 1.0)
    if side < 0:
        rect(MET4, drop + 0.5 - PAD_WIDTHS[name], PAD[0], drop + 0.5, PAD[1])
    else:
        rect(MET4, drop - 0.5, PAD[0], drop - 0.5 + PAD_WIDTHS[name], PAD[1])
    label(MET4_LABEL, name, drop, sum(PAD) / 2)
    rect(MET4, drop - 0.5, line[0], drop + 0.5, PAD[1])
    via_stack(drop - 0.5, line[0], drop + 0.5, line[1], 2, 4)

# Outputs: the core's output pair carried on over its right-hand dummy column, then spread
# apart as mirror images about the pair's centre line and up to met5, out at the right edge.
PAIR_END, PAIR_CENTRE = 228.0, 53.65
OUT_PADS = {"outp": 8.0, "outn": 0.0}
STACK = (CORE_RIGHT + 0.6, CORE_RIGHT + 2.6)
for name, side in (("outp", -1), ("outn", 1)):
    line = sorted(PAIR_CENTRE + side * offset for offset in (0.15, 2.15))
    run = sorted(PAIR_CENTRE + side * offset for offset in (3.45, 5.45))
    rect(MET2, PAIR_END - 0.5, line[0], STACK[1], line[1])
    rect(MET2, STACK[0], min(line[0], run[0]), STACK[1], max(line[1], run[1]))
    via_stack(STACK[0], run[0], STACK[1], run[1], 2, 5)
    rect(MET5, STACK[0] - OUT_PADS[name], run[0], RIGHT, run[1])
    label(MET5_LABEL, name, RIGHT - 0.8, sum(run) / 2)

# Bias lines into the core across the gap
for name, (y0, y1) in (("vmir", (23.4, 23.9)), ("vcas", (27.9, 28.4))):
    rect(MET2, BIAS_RIGHT - 0.2, y0, CORE_LEFT + 0.2, y1)
    label(MET2_LABEL, name, (BIAS_RIGHT + CORE_LEFT) / 2, (y0 + y1) / 2)

# Columns in the gap: the bias's VSS, ENB and the drivers' VSS on met3, each to the star on
# its own, VDD on met3 upwards, and the buffer's VSS on met4 down to the star.
BIAS_VSS_COLUMN = (-15.0, -13.0)
ENB_COLUMN = (-12.6, -12.2)
DRIVER_VSS_COLUMN = (-11.8, -10.3)
BUFFER_VSS_COLUMN = (-8.0, -3.0)
VDD_COLUMN = (-9.5, -3.0)
STAR = (BIAS_RIGHT, BOTTOM + 0.5, CORE_LEFT, -0.5)
CHANNEL_EN, CHANNEL_ENB = (BOTTOM + 0.5, BOTTOM + 1.0), (BOTTOM + 1.3, BOTTOM + 1.8)

# VSS star: met4 and met5 in the gap's foot, joined by via4. Only the core's mirror return and
# the bias's reference ground (VSSM) reach it on met5, across the gap above (the Kelvin branch).
rect(MET4, *STAR)
rect(MET5, STAR[0], STAR[1], STAR[2], 22.7)
cuts(VIA4, 0.8, 0.8, STAR[0] + 0.31, STAR[1] + 0.31, STAR[2] - 0.31, STAR[3] - 0.31)
label(MET5_LABEL, "vss", (STAR[0] + STAR[2]) / 2, STAR[1] + 1.0)

# Mirror return's far end: met4 and met5 round the core's right end and back under it
KELVIN = (BOTTOM + 2.5, -1.0)
rect(MET4, CORE_RIGHT - 0.2, KELVIN[0], CORE_RIGHT + 9.0, 22.7)
rect(MET5, CORE_RIGHT - 0.2, KELVIN[0], CORE_RIGHT + 9.0, 22.7)
rect(MET4, STAR[2] - 0.5, KELVIN[0], CORE_RIGHT + 9.0, KELVIN[1])
rect(MET5, STAR[2] - 0.5, KELVIN[0], CORE_RIGHT + 9.0, KELVIN[1])
for x0, x1 in ((CORE_RIGHT, CORE_RIGHT + 9.0), (STAR[2] + 0.5, CORE_RIGHT)):
    cuts(VIA4, 0.8, 0.8, x0 + 0.31, KELVIN[0] + 0.31, x1 - 0.31, KELVIN[1] - 0.31)

# bias VSS, right end: met2 out of the bias, met3 down the gap to the star
rect(MET2, BIAS_RIGHT - 0.2, 28.85, BIAS_VSS_COLUMN[1], 30.35)
via_stack(BIAS_VSS_COLUMN[0], 28.85, BIAS_VSS_COLUMN[1], 30.35, 2, 3)
rect(MET3, BIAS_VSS_COLUMN[0], STAR[1] + 1.0, BIAS_VSS_COLUMN[1], 30.35)
via3_box(BIAS_VSS_COLUMN[0], STAR[1] + 1.0, BIAS_VSS_COLUMN[1], STAR[3] - 1.0)

# bias VSS, left end: met3 down the bias's left side and met4 under it to the star
LEFT_VSS_COLUMN = (BIAS_X - 2.3, BIAS_X - 1.3)
LEFT_VSS_RUN = (BOTTOM + 4.5, BOTTOM + 9.5)
rect(MET2, LEFT_VSS_COLUMN[0], 39.1, BIAS_X + 0.2, 40.6)
via_stack(LEFT_VSS_COLUMN[0], 39.1, LEFT_VSS_COLUMN[1], 40.6, 2, 3)
rect(MET3, LEFT_VSS_COLUMN[0], LEFT_VSS_RUN[0], LEFT_VSS_COLUMN[1], 40.6)
via3_box(LEFT_VSS_COLUMN[0], LEFT_VSS_RUN[0], LEFT_VSS_COLUMN[1], LEFT_VSS_RUN[1])
rect(MET4, LEFT_VSS_COLUMN[0], LEFT_VSS_RUN[0], STAR[0] + 0.5, LEFT_VSS_RUN[1])

# drivers' VSS: met5 over the row's rail, tied at both ends, then down the gap to the star
for x in (ROW_LEFT + 0.2, ROW_RIGHT - 1.9):
    via_stack(x, D_VSS[0], x + 1.7, D_VSS[1], 2, 5)
rect(MET5, DRIVER_VSS_COLUMN[0], D_VSS[0] - 0.1, ROW_RIGHT - 0.2, D_VSS[1] + 0.1)
via_stack(DRIVER_VSS_COLUMN[0], D_VSS[0] - 0.1, DRIVER_VSS_COLUMN[1], D_VSS[1] + 0.1, 3, 5)
rect(MET3, DRIVER_VSS_COLUMN[0], STAR[1] + 1.0, DRIVER_VSS_COLUMN[1], D_VSS[1] + 0.1)
via3_box(DRIVER_VSS_COLUMN[0], STAR[1] + 1.0, DRIVER_VSS_COLUMN[1], STAR[3] - 1.0)

# buffer's VSS: its three VSS lines at both ends up to met5 columns, a met5 plate under the
# buffer over the gate pads, and met4 down the gap to the star
BUFFER_VSS = [(57.14, 62.64), (68.94, 74.44), (105.54, 107.63)]
BUFFER_VDD = (74.74, 80.24)
buffer_left, buffer_right = BUFFER_X, BUFFER_X + 105.0
plate = (PAD[0] - 1.5, PAD[1] + 1.0)
for x0, x1, edge in ((buffer_left - 8.0, buffer_left - 4.0, buffer_left + 0.2),
                     (buffer_right + 4.0, buffer_right + 8.0, buffer_right - 0.2)):
    for y0, y1 in BUFFER_VSS:
        rect(MET2, min(x0, edge), BUFFER_Y + y0, max(x1, edge), BUFFER_Y + y1)
        via_stack(x0, BUFFER_Y + y0, x1, BUFFER_Y + y1, 2, 5)
    rect(MET5, x0, plate[0], x1, BUFFER_Y + BUFFER_VSS[-1][1])
rect(MET5, BUFFER_VSS_COLUMN[0], plate[0], buffer_right + 8.0, plate[1])
rect(MET4, BUFFER_VSS_COLUMN[0], STAR[1], BUFFER_VSS_COLUMN[1], plate[1])
cuts(VIA4, 0.8, 0.8, BUFFER_VSS_COLUMN[0] + 0.31, plate[0] + 0.31, BUFFER_VSS_COLUMN[1] - 0.31, plate[1] - 0.31)

# VDD: the bias's line into the core's, a met3 column up the gap to the drivers' rail and the
# buffer's left end, and a met4 column on the right to the far ends of the core's line, the
# drivers' rail and the buffer's line
rect(MET2, BIAS_RIGHT - 0.2, 40.9, VDD_COLUMN[1], 42.4)
rect(MET2, VDD_COLUMN[0], 35.8, CORE_LEFT + 0.2, 42.4)
rect(MET3, VDD_COLUMN[0], 35.8, VDD_COLUMN[1], BUFFER_Y + BUFFER_VDD[1])
for y0, y1 in SHIELDS:
    rect(MET2, VDD_COLUMN[0] + 0.5, y0, CORE_RIGHT + 4.0, y1)
    for x in (VDD_COLUMN[0] + 1.5, VDD_COLUMN[0] + 3.0, VDD_COLUMN[0] + 4.5):
        rect(MET3, x - 0.2, y0 - 0.05, x + 0.2, y1 + 0.05)
        cuts(VIA2, 0.2, 0.2, x - 0.1, y0 + 0.05, x + 0.1, y1 - 0.05)
for y0, y1 in ((35.8, 42.4), D_VDD, (BUFFER_Y + BUFFER_VDD[0], BUFFER_Y + BUFFER_VDD[1])):
    via_stack(VDD_COLUMN[0], y0, VDD_COLUMN[1], y1, 2, 3)
rect(MET2, VDD_COLUMN[0], D_VDD[0], ROW_LEFT + 0.2, D_VDD[1])
rect(MET2, VDD_COLUMN[0], BUFFER_Y + BUFFER_VDD[0], buffer_left + 0.2, BUFFER_Y + BUFFER_VDD[1])
VDD_RIGHT = (RIGHT - 4.5, RIGHT - 0.5)
rect(MET4, VDD_RIGHT[0], 35.5, VDD_RIGHT[1], BUFFER_Y + BUFFER_VDD[1])
for x_start, (y0, y1) in ((CORE_RIGHT - 0.2, (35.8, 40.3)), (ROW_RIGHT - 0.2, D_VDD),
                          (buffer_right - 0.2, (BUFFER_Y + BUFFER_VDD[0], BUFFER_Y + BUFFER_VDD[1]))):
    rect(MET2, x_start, y0, VDD_RIGHT[1], y1)
    via_stack(VDD_RIGHT[0], y0, VDD_RIGHT[1], y1, 2, 4)
label(MET4_LABEL, "vdd", sum(VDD_RIGHT) / 2, BUFFER_Y + sum(BUFFER_VDD) / 2)

# Reference and enable at the left edge
for name, (y0, y1) in (("iref", (7.3, 8.1)), ("en", (8.4, 8.9))):
    rect(MET2, LEFT, y0, BIAS_X + 0.2, y1)
    label(MET2_LABEL, name, LEFT + 0.3, (y0 + y1) / 2)

# EN to the core's range switch: met3 down the left edge, met2 under the IP, met3 up at the
# core's right end. ENB from the bias's right edge down the gap and along the same channel.
EN_COLUMN = (LEFT + 0.6, LEFT + 1.0)
rect(MET3, EN_COLUMN[0], CHANNEL_EN[0], EN_COLUMN[1], 8.9)
via2_at(sum(EN_COLUMN) / 2, 8.65)
via2_at(sum(EN_COLUMN) / 2, sum(CHANNEL_EN) / 2)
rect(MET2, EN_COLUMN[0], CHANNEL_EN[0], CORE_RIGHT + 3.3, CHANNEL_EN[1])
rect(MET2, BIAS_RIGHT - 0.2, 24.35, ENB_COLUMN[1], 25.15)
label(MET2_LABEL, "enb", BIAS_RIGHT + 1.0, 24.75)
via2_at(sum(ENB_COLUMN) / 2, 24.75)
rect(MET3, ENB_COLUMN[0], CHANNEL_ENB[0], ENB_COLUMN[1], 25.15)
via2_at(sum(ENB_COLUMN) / 2, sum(CHANNEL_ENB) / 2)
rect(MET2, ENB_COLUMN[0], CHANNEL_ENB[0], CORE_RIGHT + 2.3, CHANNEL_ENB[1])

# into the core's range-switch lines from its right end
for name, y, column, low in (("enb", 9.25, CORE_RIGHT + 2.1, CHANNEL_ENB[0]),
                             ("en", 8.45, CORE_RIGHT + 3.1, CHANNEL_EN[0]),
                             ("range", 6.05, CORE_RIGHT + 5.1, None)):
    rect(MET2, CORE_RIGHT - 2.7, y - 0.25, column + 0.2, y + 0.25)
    via2_at(column, y)
    if low is None:
        rect(MET3, column - 0.2, y - 0.2, column + 0.2, RANGE_LINE[1])
        via2_at(column, sum(RANGE_LINE) / 2)
    else:
        rect(MET3, column - 0.2, low, column + 0.2, y + 0.2)
        via2_at(column, low + 0.25)

# Bias outputs to the buffer and the drivers' delayed enable, up from the bias's top edge
for name, x_bias, target in (("vcm", 86.0, BUFFER_Y + 0.75), ("vli", 86.7, BUFFER_Y + 80.79),
                             ("vbt", 112.49, BUFFER_Y + 65.49)):
    x = BIAS_X + x_bias
    rect(MET3, x - 0.2, 59.3, x + 0.2, target + 0.25)
    via2_at(x, target)
    rect(MET2, x - 0.2, target - 0.25, buffer_left + 0.2, target + 0.25)
    label(MET2_LABEL, name, buffer_left - 1.0, target)
endly = BIAS_X + 130.3
rect(MET3, endly - 0.2, 59.3, endly + 0.2, sum(D_EN) / 2 + 0.2)
via2_at(endly, sum(D_EN) / 2)
rect(MET2, endly - 0.2, D_EN[0], ROW_LEFT + 0.2, D_EN[1])
label(MET2_LABEL, "endly", ROW_LEFT - 1.0, sum(D_EN) / 2)

# LO inputs at the buffer's top edge
for name, x in (("lop", 37.5), ("lon", 67.5)):
    y = BUFFER_Y + 110.825
    rect(MET3, BUFFER_X + x - 0.5, y - 0.5, BUFFER_X + x + 0.5, y + 0.5)
    label(MET3_LABEL, name, BUFFER_X + x, y)

write()
