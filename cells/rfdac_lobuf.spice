* LO buffer: 100 ohm input termination, resistively loaded NMOS pair, AC coupled to the switch gates
* Junctions: ad = as = 0.29*W, pd = ps = 2*(W + 0.29*nf), per copy.

.subckt rfdac_lobuf VDD VSS LOP LON VLI VBT VCM GP GN

* input termination, 4 x 200 ohm per side to VSS
* The pins carry no DC from outside, so the termination also sets their common mode.
* Every res_high_po here is named by its width-specific model, which Magic extracts from the drawn
* resistor. It reads 1% below the scalable res_high_po at 27 C and 3% below at -40 C and 125 C.
xtp1 LOP VSS VSS sky130_fd_pr__res_high_po_5p73 l=2.24
xtp2 LOP VSS VSS sky130_fd_pr__res_high_po_5p73 l=2.24
xtp3 LOP VSS VSS sky130_fd_pr__res_high_po_5p73 l=2.24
xtp4 LOP VSS VSS sky130_fd_pr__res_high_po_5p73 l=2.24
xtn1 LON VSS VSS sky130_fd_pr__res_high_po_5p73 l=2.24
xtn2 LON VSS VSS sky130_fd_pr__res_high_po_5p73 l=2.24
xtn3 LON VSS VSS sky130_fd_pr__res_high_po_5p73 l=2.24
xtn4 LON VSS VSS sky130_fd_pr__res_high_po_5p73 l=2.24

* input coupling and gate bias
* 1 pF against about 0.15 pF of pair gate and 30 fF of its wiring, so 85% of the pin swing
* reaches the gate. The bottom plate (second terminal) is on the pin, where its 10 fF or so to
* substrate sits across the 25 ohm of source and termination. On the gate it would take about
* 1% of the swing against the 1 pF.
xcip inp LOP sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xcin inn LON sky130_fd_pr__cap_mim_m3_1 w=22 l=22
* 10.7 kohm, 165 times the 65 ohm of the coupling capacitor at 2.45 GHz
xrip VLI inp VSS sky130_fd_pr__res_high_po_0p35 l=9
xrin VLI inn VSS sky130_fd_pr__res_high_po_0p35 l=9

* switching pair
* nfet_01v8 L 0.15 table, 24 uA/um at balance is gm/ID 10.5 and fT 32 GHz.
* 120 um and not 80, because the pair does not switch fully at the low-resistance crossings,
* where the termination passes less LO and the tail current is highest. At 62 copies the wider
* pair took the swing at ss_hot_rclow from 0.195 V to 0.199 V (buffer bench).
xm1 outn inp tail VSS sky130_fd_pr__nfet_01v8 w=120 l=0.15 nf=60 ad=34.8 as=34.8 pd=274.8 ps=274.8
xm2 outp inn tail VSS sky130_fd_pr__nfet_01v8 w=120 l=0.15 nf=60 ad=34.8 as=34.8 pd=274.8 ps=274.8

* tail, 113 copies of half the VBT diode: nfet_01v8 L 0.5 table, 12.5 uA/um is vdsat 0.18 V
* Copies keep the diode's finger geometry because one nf=112 device read 17% high. The kit's
* body resistance is per instance, so a wide device puts all its junctions behind one finger's,
* and make extract merges the drawn fingers back into copies for the same reason.
* The swing wants more copies at the hot low-resistance crossings and the steal window fewer at
* ss_cold, and a copy moves each by about 2 mV. At the diode's former 25 uA/um, 62 copies read
* 0.195 V at ss_hot_rclow against a 0.214 V crest at ss_cold. At half the density the diode's
* Vgs rises less with the current of a low-resistance corner and falls faster with temperature,
* so the swing now follows the window. As drawn, the swing is thinnest at fs_cold_lv and
* ss_cold_rclow (0.2089 V and 0.2092 V, buffer bench) and the window at ss_cold (0.1671 V with
* a 0.2147 V crest, bias bench). Both benches carry the GP and GN straps' 30 fF.
xm3 tail VBT VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=2 m=113 ad=1.16 as=1.16 pd=9.16 ps=9.16

* loads, 2 x 208 ohm per side
* 104 ohm gives 0.26 V peak at the switch gates at tt with the core's line and the strap (0.262 V
* drawn, buffer bench). The tail current is VDD less a Vgs over the same poly, so the swing is a
* resistor ratio (bias block).
xrlp1 VDD outp VSS sky130_fd_pr__res_high_po_5p73 l=2.38
xrlp2 VDD outp VSS sky130_fd_pr__res_high_po_5p73 l=2.38
xrln1 VDD outn VSS sky130_fd_pr__res_high_po_5p73 l=2.38
xrln2 VDD outn VSS sky130_fd_pr__res_high_po_5p73 l=2.38

* output coupling and switch-gate bias
* 3 pF, about nine times a switch-gate line of 0.35 pF (core wiring, strap and slice gates)
* Bottom plate (second terminal) on the drain, so the switch-gate line carries only the top plate.
* The drain then has 40 fF to VSS, 22 fF to the tail and 12 fF to its own half's gate in its
* extracted wiring, and GP and GN have 6 fF each besides the strap.
xcop GP outp sky130_fd_pr__cap_mim_m3_1 w=38.6 l=38.6
xcon GN outn sky130_fd_pr__cap_mim_m3_1 w=38.6 l=38.6
* 10.7 kohm, about 55 times the line's reactance at 2.45 GHz
xrgp VCM GP VSS sky130_fd_pr__res_high_po_0p35 l=9
xrgn VCM GN VSS sky130_fd_pr__res_high_po_0p35 l=9

.ends rfdac_lobuf
