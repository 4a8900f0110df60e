* Slice driver: S = NAND(D, RANGE, EN) through a tapered inverter chain, with a controlled edge at the steal gate
* Junctions: ad = as = 0.29*W, pd = ps = 2*(W + 0.29*nf).

.subckt rfdac_drv VDD VSS D RANGE EN S

* nand3, D nearest the output. D's devices stay at 0.84 um because eight drivers share one data
* line. RANGE and EN are static while D switches, so their NMOS are twice as wide, which lets the
* stack pull down as a NAND2 would, and their PMOS are small because they only load the output.
xnd1 nand D mid1 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
xnd2 mid1 RANGE mid2 VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 nf=1 ad=0.49 as=0.49 pd=3.94 ps=3.94
xnd3 mid2 EN VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 nf=1 ad=0.49 as=0.49 pd=3.94 ps=3.94
xpd1 nand D VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
xpd2 nand RANGE VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpd3 nand EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* taper to the output stage
* D's 0.84 um PMOS can't drive a first inverter big enough for the output stage. With two
* inverters the output stage's input edge was as slow as the edge at S, and the delay from a
* falling D ran up to 150 ps longer than from a rising one (drv bench), so three stages grow about
* three times each. Power-down leaves the first stage's PMOS and both third-stage PMOS off with
* the supply across them, so they are hvt (pfet_01v8 at L 0.15 leaks 180 nA/um at ff_hot).
* The drawn wiring slowed the delay from a falling D more than from a rising one, 33 ps apart at
* tt with a 0.6 um first NMOS (drv bench, extracted), and 0.75 um centres them again.
xn1 sb nand VSS VSS sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 nf=1 ad=0.22 as=0.22 pd=2.08 ps=2.08
xp1 sb nand VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1.5 l=0.15 nf=1 ad=0.44 as=0.44 pd=3.58 ps=3.58
xn2 n1 sb VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.44 as=0.44 pd=3.58 ps=3.58
* 3.7 um with the 0.75 um first NMOS keeps the rise and fall delays from D within 38 ps of each
* other at every corner and crossing (drv bench, extracted; 19 ps on the schematic)
xp2 n1 sb VDD VDD sky130_fd_pr__pfet_01v8 w=3.7 l=0.15 nf=1 ad=1.07 as=1.07 pd=7.98 ps=7.98

* third stage, one inverter for each output gate
* With both output gates on one node, the falling gate coupled through the output devices'
* gate-drain capacitance while the NMOS still held the output, which pulled the steal gate about
* 29 mV below VSS just before it rose (2.0087 V on device_vdg, levels bench at ff_cold). The NMOS
* gate now falls later than the PMOS gate, so the PMOS already conducts when the NMOS lets go,
* and device_vdg read 1.9999 V there. It moves with where the data edge falls against the steal
* gate's ripple: 2.0014 V for the schematic driver and 2.0038 V for the drawn one, whose edges
* come later (levels bench at ff_cold, core extracted).
xn3p up n1 VSS VSS sky130_fd_pr__nfet_01v8 w=3.6 l=0.15 nf=2 ad=1.04 as=1.04 pd=8.36 ps=8.36
xp3p up n1 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=8 l=0.15 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16
* half the NMOS of the PMOS gate's inverter sets the lag
xn3n dn n1 VSS VSS sky130_fd_pr__nfet_01v8 w=1.8 l=0.15 nf=1 ad=0.52 as=0.52 pd=4.18 ps=4.18
xp3n dn n1 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=6 l=0.15 nf=2 ad=1.74 as=1.74 pd=13.16 ps=13.16

* output stage and edge resistor
* The steal gate is at most about 80 fF (48 um at 1.2 fF/um in nfet_01v8_lvt_l0p15.csv, and 23 fF
* of drawn line and strap). About 735 ohm of poly sets the edge, and the output devices add only
* about 40 and 110 ohm at tt (815 and 3430 ohm um), because the transistors spread more over the
* corners than the poly (610 to 880 ohm). The PMOS is left the weaker on purpose: the steal gate
* alone falls about 8% slower than it rises, and the extra resistance evens the two edges.
* The drawn driver's own wiring (14 fF on so, 8 fF on up and 6 fF on dn) slowed the edges by 3
* to 7 ps with l 5.5 um, and l 5.2 um holds them at 89.0 to 141.7 ps over the corners and
* crossings (drv bench, extracted).
xn4 so dn VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=10 ad=5.8 as=5.8 pd=45.8 ps=45.8
xp4 so up VDD VDD sky130_fd_pr__pfet_01v8 w=32 l=0.15 nf=8 ad=9.28 as=9.28 pd=68.64 ps=68.64
xre so S VSS sky130_fd_pr__res_high_po w=2.85 l=5.2

.ends rfdac_drv
