* LO buffer: 100 ohm input termination, resistively loaded NMOS pair, AC coupled to the switch gates
* Junctions: ad = as = 0.29*W, pd = ps = 2*(W + 0.29*nf), per copy.

.subckt rfdac_lobuf VDD VSS LOP LON VLI VBT VCM GP GN

* input termination, 4 x 200 ohm per side to VSS
* The pins carry no DC from outside, so the termination also sets their common mode.
xtp1 LOP VSS VSS sky130_fd_pr__res_high_po w=5.73 l=2.24
xtp2 LOP VSS VSS sky130_fd_pr__res_high_po w=5.73 l=2.24
xtp3 LOP VSS VSS sky130_fd_pr__res_high_po w=5.73 l=2.24
xtp4 LOP VSS VSS sky130_fd_pr__res_high_po w=5.73 l=2.24
xtn1 LON VSS VSS sky130_fd_pr__res_high_po w=5.73 l=2.24
xtn2 LON VSS VSS sky130_fd_pr__res_high_po w=5.73 l=2.24
xtn3 LON VSS VSS sky130_fd_pr__res_high_po w=5.73 l=2.24
xtn4 LON VSS VSS sky130_fd_pr__res_high_po w=5.73 l=2.24

* input coupling and gate bias
* 1 pF against about 0.1 pF of pair gate, so 90% of the pin swing reaches the gate
xcip LOP inp sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xcin LON inn sky130_fd_pr__cap_mim_m3_1 w=22 l=22
* 10 kohm, 150 times the 65 ohm of the coupling capacitor at 2.45 GHz
xrip VLI inp VSS sky130_fd_pr__res_high_po w=0.35 l=9
xrin VLI inn VSS sky130_fd_pr__res_high_po w=0.35 l=9
* wire estimate
cwip inp VSS 20f
cwin inn VSS 20f

* switching pair
* nfet_01v8 L 0.15 table, 33 uA/um at balance is gm/ID 9.1 and fT 38 GHz, so the 0.56 V peak
* differential at the gates switches it fully
xm1 outn inp tail VSS sky130_fd_pr__nfet_01v8 w=80 l=0.15 nf=40 ad=23.2 as=23.2 pd=183.2 ps=183.2
xm2 outp inn tail VSS sky130_fd_pr__nfet_01v8 w=80 l=0.15 nf=40 ad=23.2 as=23.2 pd=183.2 ps=183.2

* tail, 62 copies of the VBT diode: nfet_01v8 L 0.5 table, 25 uA/um is vdsat 0.24 V
* Copies keep the diode's two-finger geometry because one nf=112 device read 17% high. 62 and not
* 56 copies, because the first drawn core's switch-gate lines carried 161 fF each (165 fF on the
* second cut), not the 30 fF first estimated. At 60 the swing missed 0.2 V at two hot 1.62 V
* crossings with low passives, and 62 gave 0.200 V at the thinner one on the first cut. More would
* take the crest into the steal window, which has 0.157 V at ss_cold here and had 0.151 V at 63
* copies (bias bench).
xm3 tail VBT VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=2 m=62 ad=1.16 as=1.16 pd=9.16 ps=9.16

* loads, 2 x 208 ohm per side
* 104 ohm gives 0.25 V peak at the switch gates at tt with the core's line load. The tail current
* is VDD less a Vgs over the same poly, so the swing is a resistor ratio (bias block).
xrlp1 VDD outp VSS sky130_fd_pr__res_high_po w=5.73 l=2.38
xrlp2 VDD outp VSS sky130_fd_pr__res_high_po w=5.73 l=2.38
xrln1 VDD outn VSS sky130_fd_pr__res_high_po w=5.73 l=2.38
xrln2 VDD outn VSS sky130_fd_pr__res_high_po w=5.73 l=2.38
* wire and MIM bottom-plate estimate
cwop outp VSS 50f
cwon outn VSS 50f

* output coupling and switch-gate bias
* 3 pF, 14 times the 0.22 pF of the switch-gate line
xcop outp GP sky130_fd_pr__cap_mim_m3_1 w=38.6 l=38.6
xcon outn GN sky130_fd_pr__cap_mim_m3_1 w=38.6 l=38.6
* 10 kohm, 30 times the line's reactance at 2.45 GHz
xrgp VCM GP VSS sky130_fd_pr__res_high_po w=0.35 l=9
xrgn VCM GN VSS sky130_fd_pr__res_high_po w=0.35 l=9

.ends rfdac_lobuf
