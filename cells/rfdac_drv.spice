* Slice driver: S = NAND(D, RANGE, EN) through two inverters, with a controlled edge at the steal gate
* Junctions: ad = as = 0.29*W, pd = ps = 2*(W + 0.29*nf).

.subckt rfdac_drv VDD VSS D RANGE EN S

* nand3, D nearest the output. D's devices keep the NAND2's sizes because eight drivers share
* one data line. RANGE and EN are static while D switches, so their NMOS are twice as wide, which
* lets the stack pull down as the NAND2's did, and their PMOS are small because they only load the
* output node.
xnd1 nand D mid1 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
xnd2 mid1 RANGE mid2 VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 nf=1 ad=0.49 as=0.49 pd=3.94 ps=3.94
xnd3 mid2 EN VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 nf=1 ad=0.49 as=0.49 pd=3.94 ps=3.94
xpd1 nand D VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
xpd2 nand RANGE VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpd3 nand EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* first inverter, near inv_delay.csv wn 1.68 into the 18 fF of the output inverter (71 ps rise, 58 ps fall)
* P is cut to the drive of 2.75 um of pfet_01v8 because the NAND rises slowly. The rise and fall
* delays from D then stay within about 20 ps of each other over the corners.
xn1 sb nand VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* In power-down this PMOS is off with the supply across it, so it is hvt (the L 0.15 pfet_01v8
* leaks 180 nA/um at ff_hot), 1.37 times wider for the same drive at tt. Its drive falls further
* at the ff corners, where the falling delay is about 20 ps longer than with pfet_01v8 (drv bench).
xp1 sb nand VDD VDD sky130_fd_pr__pfet_01v8_hvt w=3.8 l=0.15 nf=1 ad=1.1 as=1.1 pd=8.18 ps=8.18

* output inverter and edge resistor
* The steal gate is about 70 fF (48 um at 1.2 fF/um in nfet_01v8_lvt_l0p15.csv, and the wire).
* About 790 ohm of poly sets most of the edge, because the poly moves less over the corners than
* the transistors do. The load alone makes S rise slower than it falls, so P/N is 2.6 to give
* equal edges at ss_hot and ff_cold, the slowest and fastest corners.
xn2 so sb VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xp2 so sb VDD VDD sky130_fd_pr__pfet_01v8 w=13 l=0.15 nf=1 ad=3.77 as=3.77 pd=26.58 ps=26.58
xre so S VSS sky130_fd_pr__res_high_po w=2.85 l=5.8

.ends rfdac_drv
