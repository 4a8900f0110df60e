* Slice driver: S = NAND(D, RANGE, EN) through two inverters, with a controlled edge at the steal gate
* Junctions: ad = as = 0.29*W, pd = ps = 2*(W + 0.29*nf).

.subckt rfdac_drv VDD VSS D RANGE EN S

* nand3, D nearest the output. Kept near minimum because eight drivers share one data line.
xnd1 nand D mid1 VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 nf=1 ad=0.37 as=0.37 pd=3.1 ps=3.1
xnd2 mid1 RANGE mid2 VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 nf=1 ad=0.37 as=0.37 pd=3.1 ps=3.1
xnd3 mid2 EN VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 nf=1 ad=0.37 as=0.37 pd=3.1 ps=3.1
xpd1 nand D VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
xpd2 nand RANGE VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
xpd3 nand EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26

* first inverter, near inv_delay.csv wn 1.68 into the 18 fF of the output inverter (71 ps rise, 58 ps fall)
* P is cut to 2.75 um because the NAND rises slowly. The rise and fall delays from D then
* stay within about 20 ps of each other over the corners.
xn1 sb nand VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp1 sb nand VDD VDD sky130_fd_pr__pfet_01v8 w=2.75 l=0.15 nf=1 ad=0.80 as=0.80 pd=6.08 ps=6.08

* output inverter and edge resistor
* The steal gate is about 70 fF (48 um at 1.2 fF/um in nfet_01v8_lvt_l0p15.csv, and the wire).
* About 790 ohm of poly sets most of the edge, because the poly moves less over the corners than
* the transistors do. The load alone makes S rise slower than it falls, so P/N is 2.6 to give
* equal edges at ss_hot and ff_cold, the slowest and fastest corners.
xn2 so sb VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xp2 so sb VDD VDD sky130_fd_pr__pfet_01v8 w=13 l=0.15 nf=1 ad=3.77 as=3.77 pd=26.58 ps=26.58
xre so S VSS sky130_fd_pr__res_high_po w=2.85 l=5.8

.ends rfdac_drv
