* Slice driver: S = NAND(D, RANGE, EN) through four inverters, with a controlled edge at the steal gate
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

* taper to the output inverter
* D's 0.84 um PMOS can't drive a first inverter big enough for the output stage: with two
* inverters the output stage's input edge was as slow as the edge at S, and the delay from a
* falling D ran up to 150 ps longer than from a rising one (drv bench). Four inverters grow about
* three times a stage. Power-down leaves the first and third PMOS off with the supply across them,
* so both are hvt (pfet_01v8 at L 0.15 leaks 180 nA/um at ff_hot).
xn1 sb nand VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 nf=1 ad=0.17 as=0.17 pd=1.78 ps=1.78
xp1 sb nand VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1.5 l=0.15 nf=1 ad=0.44 as=0.44 pd=3.58 ps=3.58
xn2 n1 sb VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.44 as=0.44 pd=3.58 ps=3.58
xp2 n1 sb VDD VDD sky130_fd_pr__pfet_01v8 w=3.5 l=0.15 nf=1 ad=1.02 as=1.02 pd=7.58 ps=7.58
* The hvt PMOS are relatively weaker at ff and the NMOS slow most when hot, which both lengthen
* the falling delay. 13 um here keeps the rise and fall delays from D within 17 ps of each other
* at every corner and crossing (drv bench).
xn3 n2 n1 VSS VSS sky130_fd_pr__nfet_01v8 w=4.4 l=0.15 nf=2 ad=1.28 as=1.28 pd=9.96 ps=9.96
xp3 n2 n1 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=13 l=0.15 nf=2 ad=3.77 as=3.77 pd=27.16 ps=27.16

* output inverter and edge resistor
* The steal gate is at most about 80 fF (48 um at 1.2 fF/um in nfet_01v8_lvt_l0p15.csv, and 23 fF
* of drawn line and strap). About 770 ohm of poly sets the edge, and the output devices add only
* about 60 and 110 ohm at tt (815 and 3430 ohm um), because the transistors spread more over the
* corners than the poly (640 to 925 ohm). The PMOS is left the weaker on purpose: the steal gate
* alone falls about 8% slower than it rises, and the extra resistance evens the two edges.
xn4 so n2 VSS VSS sky130_fd_pr__nfet_01v8 w=14 l=0.15 nf=4 ad=4.06 as=4.06 pd=30.32 ps=30.32
xp4 so n2 VDD VDD sky130_fd_pr__pfet_01v8 w=32 l=0.15 nf=8 ad=9.28 as=9.28 pd=68.64 ps=68.64
xre so S VSS sky130_fd_pr__res_high_po w=2.85 l=5.5

.ends rfdac_drv
