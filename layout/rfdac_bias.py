#!/usr/bin/env python3
"""Layout of rfdac_bias (cells/rfdac_bias.spice), written to build/gds/rfdac_bias.gds."""

import kit
from kit import (
    DIFF, HVTP, LI, MET1, MET2, MET2_LABEL, MET3_LABEL, MET5_LABEL, NPC, NSDM, NWELL, POLY, PSDM, RES_GAP, SD,
    STRAP, STRAP_GAP, VIA1, VIA2, Mos, Track, contact_column, cuts, deep_nwell, gate_contact, label, ntap, rect,
    res_high_po, snap, start, tap_bar, tap_column, tap_row, top_strap, via1, write,
)

# Line widths. Every line that carries DC current is 0.8 um or more, which gives each strip two
# via1 cuts and each riser two via2 cuts. VSS and VDD carry the block's whole current, 0.75 to
# 0.95 mA, so at 0.79 mA/um (met2 at 125 C) they are 1.5 um wide where that current gathers.
LINE = 0.8
GATE = 0.5
SUPPLY = 1.5

start("rfdac_bias")
risers = []


def claim(net, x, tracks, half):
    """Stops the script where a met3 riser of one net would come within 0.3 um of another's."""
    y0, y1 = min(t.y0 for t in tracks), max(t.y1 for t in tracks)
    for other, (ox, oy0, oy1, ohalf) in risers:
        if other != net and oy0 < y1 + 0.3 and y0 < oy1 + 0.3 and abs(ox - x) < half + ohalf + 0.3 - 1e-6:
            raise SystemExit(f"riser {net} at x={x} meets riser {other} at x={ox}")
    risers.append((net, (x, y0, y1, half)))


def riser(net, x, tracks, joined, half=0.2):
    """kit.riser, clear of the other nets' risers."""
    claim(net, x, tracks, half)
    kit.riser(x, tracks, joined, half)


def lift(x, y):
    """A met1 point up to met3: via1, a met2 pad and via2, for a riser to start from."""
    cuts(VIA1, 0.15, 0.17, x - 0.075, y - 0.4, x + 0.075, y + 0.4)
    rect(MET2, x - 0.3, y - 0.5, x + 0.3, y + 0.5)
    cuts(VIA2, 0.2, 0.2, x - 0.1, y - 0.4, x + 0.1, y + 0.4)
    return Track(y - 0.5, 1.0)


def to_strap(x, track):
    """kit.to_strap, clear of the other nets' risers."""
    claim("vssm", x, [track], 0.5)
    kit.to_strap(x, track)


def meander(x, y, width, length, legs=1, gap=RES_GAP):
    """A res_high_po along y from its first head's end at (x, y), its heads' poly apart from the
    legs' and met1 over each head; returns the middles of its two heads."""
    heads = res_high_po(x, y, width, length, legs=legs, gap=gap, metal="head", split=True)
    return [head.middle for head in heads]


class Matched(Mos):
    """One diffusion of fingers whose gates may differ, for a matched row with dummies.

    gates names each finger's gate. Runs of equal names share a strap, and a run's gate contacts
    sit over the contacts given to contact(). A dummy at an end has its gate tied on li to its
    outer contact, so that all its terminals are one net. Sources and drains are routed by the
    caller with down() and up(), as in kit.Mos, but by the contacts' indices."""

    def __init__(self, x, y, w, l, gates, implant=NSDM):
        pitch = l + SD
        count = len(gates)
        self.left, self.right = x, x + count * pitch + SD
        self.bottom, self.top = y, y + w
        rect(DIFF, x, y, self.right, self.top)
        rect(implant, x - 0.15, y - 0.15, self.right + 0.15, self.top + 0.15)
        self.strap = self.top + STRAP_GAP
        for finger in range(count):
            gate = x + SD + finger * pitch
            rect(POLY, gate, y - 0.13, gate + l, self.strap)
        first = 0
        for finger in range(1, count + 1):
            if finger == count or gates[finger] != gates[first]:
                x0 = x - 0.1 if first == 0 else x + SD + first * pitch
                x1 = self.right + 0.1 if finger == count else x + SD + (finger - 1) * pitch + l
                rect(POLY, x0, self.strap, x1, self.strap + STRAP)
                rect(NPC, x0, self.strap, x1, self.strap + STRAP)
                first = finger
        self.contacts = [snap(x + SD / 2 + index * pitch) for index in range(count + 1)]
        for c in self.contacts:
            contact_column(c, y, self.top)
        self.gate = self.strap + 0.04
        self.gate_contacts = []

    def tie(self, index):
        c = self.contacts[index]
        rect(LI, c - 0.085, self.top, c + 0.085, self.strap + 0.27)
        gate_contact(c, self.strap, mcon=False)

    def contact(self, indices):
        for index in indices:
            gate_contact(self.contacts[index], self.strap)
            self.gate_contacts.append(self.contacts[index])

    def down(self, indices, track, shared=False):
        super().down([self.contacts[index] for index in indices], track, shared=shared)

    def up(self, indices, track):
        super().up([self.contacts[index] for index in indices], track)


def small(x, y, w, l, fingers, source, drain, gate, implant=NSDM, hvt=False, end_gates=False):
    """A Mos with its sources, drains and gates each into one track (None leaves them to the caller)."""
    device = Mos(x, y, w, l, fingers, implant=implant, hvt=hvt, end_gates=end_gates)
    if source is not None:
        (device.down if source.y1 <= y else device.up)(device.sources, source)
    if drain is not None:
        (device.down if drain.y1 <= y else device.up)(device.drains, drain)
    if gate is not None:
        device.gates(gate)
    return device


# Columns: the MOS capacitors on the left, a routing channel, then the active devices, whose
# mirror row and lines sit at the core's heights so that the top joins VMIR, VCAS and the mirror
# return to the core's with straight straps.
CAP_X = 1.5
CHANNEL = {"vmir": 85.3, "vcm": 86.0, "vli": 86.7, "vss": 87.75}
XR = 132.7

# capacitor column, bottom to top: the mirror line's decoupling on its own ground (two rows),
# then the drivers' delay and the VCM and VLI decoupling on VSS
t_c1 = Track(0.3, 1.0)
g_c1 = Track(18.8, GATE)
t_c2 = Track(19.7, 1.0)
g_c2 = Track(38.2, GATE)
t_c3 = Track(39.1, SUPPLY)
g_vcm = Track(51.8, GATE)     # at the VCM and VLI lines of the PMOS band, which they overlap
g_vli = Track(52.9, GATE)
g_dly = Track(58.1, GATE)
TOP = 59.6

# xdref: 240 um of 10 um gate in 16 um fingers, 8 and 7 to a row
for y, fingers, track, gate in ((1.8, 8, t_c1, g_c1), (21.2, 7, t_c2, g_c2)):
    cap = Mos(CAP_X, y, 16, 10, fingers)
    cap.down(cap.sources + cap.drains, track)
    cap.gates(gate)
    track.draw(1.3, cap.right + 0.3)
    gate.draw(CAP_X, CHANNEL["vmir"] + 0.3)
    for x in (6.0, 26.0, 46.0, 66.0):
        to_strap(x, track)

# xcdly: 80 um of 10 um gate in five 16 um fingers; xdcm and xdli one 10 x 10 um gate each
delay = Mos(CAP_X, 41.1, 16, 10, 5)
delay.down(delay.sources + delay.drains, t_c3)
delay.gates(g_dly)
g_dly.draw(CAP_X, 105.2)
for x, gate, end in ((CAP_X + 55.0, g_vcm, CHANNEL["vcm"] + 0.25), (CAP_X + 68.0, g_vli, CHANNEL["vli"] + 0.3)):
    cap = Mos(x, 41.1, 10, 10, 1)
    cap.down(cap.sources + cap.drains, t_c3)
    cap.gates(gate)
    gate.draw(x, end)
t_c3.draw(0.0, CHANNEL["vss"] + 0.6)

# Substrate taps up both sides of the capacitors, into VSS, and along every row's edges, so that no
# diffusion lies more than 15 um from a tap. Those under the VSSM lines stay on li, which their
# strips cross without a contact.
for x in (0.7, 84.7):
    tap_column(x, 0.3, 59.3, [t_c3])
for y in (0.6, 20.0, 58.75):
    tap_bar(0.7, 84.7, y)
tap_row(1.2, 84.2, t_c3)

# Mirror return strap, met4 and met5 over the reference diode and its decoupling, which the top
# ties to the core's strap at the right edge. It carries the diode's 100 uA only.
top_strap(0.5, 0.0, XR, 22.7)

# Band R: the poly resistors at the schematic's w and l, and the reference switch (lvt NMOS in
# deep n-well beside the hvt PMOS)
XA = 88.8
en_dly, dly_head = meander(XA, 2.0, 0.35, 230, legs=22, gap=0.4)
vcmtop_head, vcx_head = meander(107.1, 2.0, 1.41, 17.03, legs=2)
vbttop_head, vbt_head = meander(111.3, 2.0, 0.69, 17.29, legs=2)
vcx_head2, vss_head = meander(114.8, 9.3, 1.41, 3.30)

vmir_r = Track(3.0, LINE)
iref = Track(7.3, LINE)
en_line = Track(8.4, GATE)
enb_r = Track(8.4, GATE)
ring = deep_nwell(116.8, 1.5, 124.3, 7.7, metal=("bottom",))
switch_n = Mos(118.2, 4.3, 2, 0.15, 10, lvt=True)
switch_n.down(switch_n.sources, vmir_r)
switch_n.up(switch_n.drains, iref)
switch_n.gates(en_line)
tap_row(118.0, 123.1, vmir_r)
switch_p = Mos(126.2, 4.3, 2, 0.15, 10, implant=PSDM, hvt=True)
switch_p.down(switch_p.sources, vmir_r)
switch_p.up(switch_p.drains, iref)
switch_p.gates(enb_r)
rect(NWELL, 124.3, 1.1, switch_p.right + 0.2, 8.1)
vmir_r.draw(117.3, 131.6)
iref.draw(0.0, switch_p.right + 0.2)
en_line.draw(0.0, 123.4)
enb_r.draw(125.5, 132.3)

# Band M: the mirror rows at the core's mirror height, the reference's cascode and the line
# pull-downs. Tracks: sources below; VMIR, the drains, two spare levels and VCAS above. The
# source line and its strips are the core's mirror return's, so that the diode's fingers see the
# same contact drop as the slices' mirror segments at the same 25 uA a finger.
src = Track(16.2, 2.0)
levels = [Track(23.25 + index * 1.1, LINE) for index in range(4)] + [Track(27.75, LINE)]
vmir, drains, level3, level4, vcas = levels

# copies: dummy, xcm (4), xsnk (4), dummy, on VSS
copies = Matched(89.2, 18.7, 4, 1, ["vss"] + ["vmir"] * 8 + ["vss"])
copies.tie(0)
copies.tie(10)
copies.down([0, 1, 3, 5, 7, 9, 10], src, shared=True)
copies.up([2, 4], drains)
copies.up([6, 8], drains)
copies.contact([3, 5, 7])
copies.gates(vmir)

# reference diode: dummy, xrm (4), dummy, on its own ground
diode = Matched(103.6, 18.7, 4, 1, ["vssm"] + ["vmir"] * 4 + ["vssm"])
diode.tie(0)
diode.tie(6)
diode.down([0, 1, 3, 5, 6], src, shared=True)
diode.up([2, 4], drains)
diode.contact([3])
diode.gates(vmir)

cascode = Mos(112.9, 21.7, 1, 0.15, 4, end_gates=True)
cascode.up(cascode.sources, drains)
cascode.up(cascode.drains, vmir)
cascode.gates(vcas)
enb_m = Track(drains.y0, LINE)
small(116.6, 18.7, 1, 0.5, 1, src, vcas, vcas)                 # xbcas
small(118.3, 18.7, 1, 0.15, 1, src, vcas, enb_m)               # xoffcas
small(119.7, 18.7, 2, 0.15, 1, src, vmir, enb_m)               # xoffmir
# The delay's reset has the schematic's 4 um fingers, as narrower ones reset it more slowly.
small(121.8, 18.7, 4, 0.15, 2, src, level4, enb_m)             # xrst
rect(NSDM, 116.45, 18.55, 123.12, 22.85)

Track(src.y0, 2.0).draw(CHANNEL["vss"] - 0.6, 102.8)           # VSS under the copies
Track(src.y0, 2.0).draw(103.2, 112.0)                          # VSSM under the diode
Track(src.y0, 2.0).draw(112.5, 123.3)                          # VSS under the pull-downs
tap_row(89.0, 102.5, src)
tap_row(116.4, 122.8, src)
for x in (105.8, 110.25):
    to_strap(x, src)
vmir.draw(CHANNEL["vmir"] - 0.3, XR)
drains.draw(89.0, 95.0)                                        # pd
drains.draw(95.5, 100.5)                                       # vcx
drains.draw(104.0, 115.2)                                      # rmid
enb_m.draw(117.6, XR)
level3.draw(96.0, 115.6)                                       # vcx
level4.draw(122.0, 125.9)                                      # dly
vcas.draw(101.5, XR)

# xrcc's top head into VSS
rect(MET1, vss_head[0] - 0.3, vss_head[1], vss_head[0] + 0.3, src.y1)
via1(vss_head[0], src.y0, src.y1)

# Band N: the bias lines' diodes and pull-downs, then the delay's reset and gate
vss_n = Track(28.85, SUPPLY)
n_levels = [Track(33.85 + index * 1.1, LINE) for index in range(6)]
enb_n, n2, n3, n4, n5, n6 = n_levels
Y_N = 30.85
vss_n.draw(CHANNEL["vss"] - 0.6, XR)
tap_row(CHANNEL["vss"] + 0.6, XR - 0.5, vss_n)

bcm = Mos(89.8, Y_N, 2, 0.15, 3, end_gates=True)               # xbcm, its source on VCX
bcm.up(bcm.sources, n5)
bcm.up(bcm.drains, n2)
bcm.gates(n2)
small(93.0, Y_N, 1, 0.15, 1, vss_n, n2, enb_n)                 # xoffcm
small(94.5, Y_N, 0.6, 0.15, 1, vss_n, n3, n3)                  # xbli
small(96.0, Y_N, 1, 0.15, 1, vss_n, n3, enb_n)                 # xoffli
small(97.5, Y_N, 2, 0.5, 4, vss_n, n4, n4)                     # xbbt
small(101.8, Y_N, 1, 0.15, 1, vss_n, n4, enb_n)                # xoffbt
rect(NSDM, 89.65, Y_N - 0.15, 102.68, Y_N + 2.15)

# The delay's gate sits under its PMOS half, so that NDLY, which its 2 um devices drive with a
# few uA, stays short and away from DLY (see the design notes).
small(121.6, Y_N, 2, 0.15, 1, vss_n, enb_n, n3)                # xenbn
small(123.3, Y_N, 1, 0.15, 1, vss_n, n5, n3)                   # xdn2
dn1 = Mos(125.4, Y_N, 0.42, 2, 1, end_gates=True)             # xdn1, its source on DMID
dn1.up(dn1.sources, n5)
dn1.up(dn1.drains, n6)
dn1.gates(n2)
small(129.6, Y_N, 1, 0.15, 1, vss_n, n4, n6)                   # xden
rect(NSDM, 121.45, Y_N - 0.15, 130.48, Y_N + 2.15)

enb_n.draw(92.5, XR)
n2.draw(CHANNEL["vcm"] - 0.3, 93.9)                            # vcm
n2.draw(104.2, 128.9)                                          # dly
n3.draw(CHANNEL["vli"] - 0.3, 96.9)                            # vli
n3.draw(121.4, 123.7)                                          # en
n4.draw(97.0, 113.0)                                           # vbt
n4.draw(129.8, XR)                                             # endly
n5.draw(88.9, 100.5)                                           # vcx
n5.draw(123.6, 125.8)                                          # dmid
n6.draw(126.2, 130.0)                                          # ndly

# Band P: VDD, the PMOS copies of IREF in one n-well with the switches and the delay's gate
# VDD runs the block's whole width, over the capacitors' strips, so that either pin feeds it.
vdd = Track(40.9, SUPPLY)
vdd.draw(0.0, XR)
Y_P = 43.6
p_levels = [Track(Y_P + 6.0 + index * 1.1, LINE) for index in range(8)]
assert (g_vcm.y0, g_vli.y0) == (p_levels[2].y0, p_levels[3].y0)
p1, p2, p3, p4, p5, p6, p7, p8 = p_levels

small(89.6, Y_P, 1, 0.15, 1, vdd, p1, p5, implant=PSDM, hvt=True)  # xoffpd

# copies of IREF: dummy, xpd (4), xpcas (4), xpcm (4), xpli (4), dummy, on VDD
mirror = Matched(91.5, Y_P, 5, 1, ["vdd"] + ["pd"] * 16 + ["vdd"], implant=PSDM)
mirror.tie(0)
mirror.tie(18)
mirror.down([0, 1, 3, 5, 7, 9, 11, 13, 15, 17, 18], vdd)
for indices, track in (([2, 4], p1), ([6, 8], p2), ([10, 12], p3), ([14, 16], p4)):
    mirror.up(indices, track)
mirror.contact([3, 5, 7, 9, 11, 13, 15])
mirror.gates(p1)

switch_cm = small(116.2, Y_P, 10, 0.15, 4, vdd, p7, p6, implant=PSDM)   # xswcm
switch_bt = small(119.2, Y_P, 10, 0.15, 4, vdd, p8, p6, implant=PSDM)   # xswbt
rect(HVTP, switch_cm.left - 0.18, Y_P - 0.18, switch_bt.right + 0.18, switch_bt.top + 0.18)
small(122.4, Y_P, 2, 0.15, 2, vdd, p6, p7, implant=PSDM)        # xenbp
small(124.0, Y_P, 1, 0.15, 1, vdd, p2, p7, implant=PSDM)        # xdp2
small(125.4, Y_P, 0.42, 2, 1, vdd, p2, p5, implant=PSDM)        # xdp1
dep = small(128.8, Y_P, 2, 0.15, 1, vdd, p5, p2, implant=PSDM, hvt=True)  # xdep
rect(PSDM, 122.25, Y_P - 0.15, dep.right + 0.15, Y_P + 2.15)
rect(NWELL, 88.6, Y_P - 0.4, 130.0, Y_P + 10.4)
for x in (89.0, 115.6, 121.8):
    ntap(x, Y_P, Y_P + 5, vdd)

p1.draw(89.3, 111.3)                                           # pd
p2.draw(98.5, 102.9)                                           # vcas
p3.draw(CHANNEL["vcm"] - 0.3, 107.5)                           # vcm
p4.draw(CHANNEL["vli"] - 0.25, 112.5)                           # vli
p2.draw(123.9, 129.3)                                          # ndly
p5.draw(88.5, 90.3)                                            # en
p5.draw(104.2, 126.5)                                          # dly
p5.draw(127.0, XR - 0.3)                                       # endly
p6.draw(115.5, XR)                                             # enb
p7.draw(106.4, 118.0)                                          # vcmtop
p7.draw(121.8, 124.5)                                          # en
p8.draw(111.0, 121.0)                                          # vbttop

# risers
top = Track(TOP - 0.5, 0.5)
riser("vmir", CHANNEL["vmir"], [g_c1, g_c2], [g_c1, vmir, g_c2])
riser("vcm", CHANNEL["vcm"], [n2, top], [n2, p3])
riser("vli", CHANNEL["vli"], [n3, top], [n3, p4])
riser("vss", CHANNEL["vss"], [src, t_c3], [src, vss_n, t_c3], half=0.5)
en_start = lift(*en_dly)
riser("en", en_dly[0], [en_start, p5], [en_line, p5])
riser("pd", 93.0, [drains, p1], [drains, p1])
riser("vcx", 100.2, [drains, n5], [drains, level3, n5])
riser("vcas", 102.6, [vcas, p2], [vcas, p2])
dly_start = lift(*dly_head)
riser("dly", dly_head[0], [dly_start, g_dly], [n2, p5, g_dly])
vcmtop_start = lift(*vcmtop_head)
riser("vcmtop", vcmtop_head[0], [vcmtop_start, p7], [p7], half=0.4)
vcx_start = lift(*vcx_head)
riser("vcx", vcx_head[0], [vcx_start, level3], [level3], half=0.4)
vbttop_start = lift(*vbttop_head)
riser("vbttop", vbttop_head[0], [vbttop_start, p8], [p8])
vbt_start = lift(*vbt_head)
riser("vbt", vbt_head[0], [vbt_start, top], [n4])
vcx2_start = lift(*vcx_head2)
riser("vcx", vcx_head2[0], [vcx2_start, level3], [level3], half=0.4)
riser("ndly", 126.6, [n6, p2], [n6, p2])
riser("dly", 125.6, [level4, n2], [level4, n2])
riser("vss", 121.1, [src, vss_n], [src, vss_n], half=0.4)
riser("en", 122.0, [en_line, p7], [en_line, n3, p7])
ring_start = Track(ring[1] - 0.2, 0.4)
riser("vdd", 123.5, [ring_start, vdd], [vdd])
cuts(VIA1, 0.15, 0.17, 123.5 - 0.25, ring[1] - 0.12, 123.5 + 0.25, ring[1] + 0.12)
rect(MET2, 123.5 - 0.35, ring[1] - 0.2, 123.5 + 0.35, ring[1] + 0.2)
cuts(VIA2, 0.2, 0.2, 123.5 - 0.2, ring[1] - 0.2, 123.5 + 0.2, ring[1] + 0.2)
riser("endly", 130.3, [n4, top], [n4, p5])
riser("vmir", 131.3, [vmir_r, vmir], [vmir_r, vmir])
riser("enb", 132.0, [enb_r, p6], [enb_r, enb_m, enb_n, p6])

# ports: the mirror lines, VCAS, ENB and the supplies on the right edge (towards the core), the
# reference and enable on the left, the buffer's and drivers' lines on the top
for name, track in (("vmir", vmir), ("vcas", vcas), ("enb", enb_m), ("vdd", vdd), ("vss", vss_n)):
    label(MET2_LABEL, name, XR - 0.3, track.middle)
label(MET5_LABEL, "vssm", XR - 0.5, 11.35)
for name, track in (("iref", iref), ("en", en_line), ("vdd", vdd), ("vss", t_c3)):
    label(MET2_LABEL, name, 0.3, track.middle)
for name, x in (("vcm", CHANNEL["vcm"]), ("vli", CHANNEL["vli"]), ("vbt", vbt_head[0]), ("endly", 130.3)):
    label(MET3_LABEL, name, x, TOP - 0.25)

write()
