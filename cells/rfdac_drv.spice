* Slice driver: S = NAND(D, EN) through two inverters, with a controlled edge at the steal gate
* Junctions: ad = as = 0.29*W, pd = ps = 2*(W + 0.29*nf).

.subckt rfdac_drv VDD VSS D EN S

* nand2, kept small because eight drivers share one data line
xnd1 nand D mid VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
xnd2 mid EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
xpd1 nand D VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
xpd2 nand EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26

* first inverter
* N/P ratio sets the rise and fall delays from D equal at tt
xn1 sb nand VSS VSS sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 nf=1 ad=0.38 as=0.38 pd=3.18 ps=3.18
xp1 sb nand VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.44 as=0.44 pd=3.58 ps=3.58

* output inverter and edge resistor
* The edge is set mostly by 1.66 kohm of poly into the steal gate, because the poly moves
* less over the corners than the transistors do.
xn2 so sb VSS VSS sky130_fd_pr__nfet_01v8 w=2.3 l=0.15 nf=1 ad=0.67 as=0.67 pd=5.18 ps=5.18
xp2 so sb VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xre so S VSS sky130_fd_pr__res_high_po w=1.41 l=6

.ends rfdac_drv
