* RF-DAC bias: reference diode, cascode bias, switch-gate common mode, buffer biases

.subckt rfdac_bias vdd vss vssm iref en vmir vcas vcm vli vbt enb endly

* enable, inverted
* ENB drives about 0.3 pF of switch and pull-down gates and 44 fF of its own wiring as drawn, so a
* few ns of edge.
xenbn enb en vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xenbp enb en vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16

* reference input switch, open in power-down with the mirror line pulled to VSS
* The pin can't be held low instead, because the IP would then sink the whole reference.
* At ss_cold and 1.62 V the mirror line sits at 0.85 V, where a plain NMOS and PMOS pair leaves
* 0.3 to 0.4 V across the switch. The NMOS is therefore lvt, in its own p-well (deep n-well) with
* its body on the mirror line, which brings the drop to 70 mV there and 10 mV at tt.
* In power-down the pin rises to its source's compliance. Every short PMOS that then has the
* supply across it is pfet_01v8_hvt, because the L 0.15 pfet_01v8 leaks 180 nA/um at ff_hot and
* the hvt 0.1 nA/um.
xswn iref en vmir vmir sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=10 ad=5.8 as=5.8 pd=45.8 ps=45.8
xswp iref enb vmir vdd sky130_fd_pr__pfet_01v8_hvt w=20 l=0.15 nf=10 ad=5.8 as=5.8 pd=45.8 ps=45.8
* The pull-downs take the 26 pF mirror line and the 10 pF cascode line to within 0.1 mV of VSS
* in 100 ns (shutdown bench).
xoffmir vmir enb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* The reference diode's source and the mirror line's decoupling return on vssm, which the top
* ties to the core's mirror sources alone. Every other branch returns on vss, and every body
* stays on vss, the substrate.
* reference: low-voltage cascode diode, 4 fingers of the core's 11 for 100 uA against 275 uA
xrc vmir vcas rmid vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=4 ad=1.16 as=1.16 pd=10.3 ps=10.3
xrm rmid vmir vssm vss sky130_fd_pr__nfet_01v8 w=16 l=1 nf=4 ad=4.64 as=4.64 pd=34.3 ps=34.3
* mirror line decoupling, about 20 pF of MOS gate on the reference node itself
* The mirror line is tied straight to the diode, with no filter resistor. The stolen slices' mirror
* drains step about 65 mV at a code change and kick the line through the mirrors' overlap, and a
* series resistor against the line's 7 pF held the recovery near 20 ns (drift bench). The 20 pF
* cuts the kick to about a fifth.
xdref vssm vmir vssm vss sky130_fd_pr__nfet_01v8 w=10 l=10 nf=1 m=24 ad=2.9 as=2.9 pd=20.6 ps=20.6

* copy of IREF into the PMOS mirror, uncascoded so that VCAS, which it feeds, can start
xcm pd vmir vss vss sky130_fd_pr__nfet_01v8 w=16 l=1 nf=4 ad=4.64 as=4.64 pd=34.3 ps=34.3
xpd pd pd vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 nf=4 ad=5.8 as=5.8 pd=42.3 ps=42.3
* PMOS gate line to VDD in power-down, so every copy stops
* hvt, because in operation its leak would add to the diode's current
xoffpd pd en vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* 100 uA sources from VDD: pfet_01v8 L 1 for output resistance
xpcas vcas pd vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 nf=4 ad=5.8 as=5.8 pd=42.3 ps=42.3
xpcm vcm pd vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 nf=4 ad=5.8 as=5.8 pd=42.3 ps=42.3
xpli vli pd vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 nf=4 ad=5.8 as=5.8 pd=42.3 ps=42.3

* cascode bias: nfet_01v8 L 0.5 table, 100 uA/um is gm/ID 2.3, Vgs 1.32 V. VCAS near 1.34 V
* leaves the mirrors 0.22 to 0.31 V over the corners (bias bench).
xbcas vcas vcas vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoffcas vcas enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* switch-gate common mode: an LO device at I/2 stacked on a share of VDD
* The window closes at low supply, where the stolen tail (VDD less the steal device's Vgs) sits
* lowest, so VCM = Vgs(LO, I/2) + X with X a resistor ratio of VDD. X is 0.305 V at ss_cold and
* 0.349 V at tt (bias bench), so it rises at high supply, where the window has room. The replica's
* source sits at X like the LO pair's on its tail, so its body effect matches, and its tempco is
* the LO pair's.
* 100 uA in 6 um is the LO pair's 17 uA/um at I/2 (nfet_01v8 L 0.15 table, gm/ID 12)
xbcm vcm vcm vcx vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=3 ad=1.74 as=1.74 pd=13.7 ps=13.7
* divider, 4.3k with its switch over 1.04k, 0.34 mA at tt
* The switch sits at the divider's top, so that it opens the path and does not only short its foot.
* Every kohm in series with the top moves VCM by about 60 mV. The switch is 40 um of hvt (about
* 100 ohm, which follows the poly within 10% over the corners), and the top resistor is shortened
* by its typical value, so VCM stays within 1 mV of the divider without a switch at every corner.
* Its fingers are 10 um wide, because the 5 um bin reads twice the resistance at the ff corners.
xswcm vcmtop enb vdd vdd sky130_fd_pr__pfet_01v8_hvt w=40 l=0.15 nf=4 ad=11.6 as=11.6 pd=82.3 ps=82.3
xrca vcmtop vcx vss sky130_fd_pr__res_high_po w=1.41 l=17.03
xrcc vcx vss vss sky130_fd_pr__res_high_po w=1.41 l=3.30
* The replica's 100 uA leaves through a copy of the reference's mirror device, so that X stays near
* a ratio of VDD.
* Through the divider it added 68 mV, which moved 9 mV either way with the resistor corner. VCM then
* sat 18 mV higher at high resistance than at low, which thinned the window at ss_cold and the tail
* headroom at ss_cold_rclow at once (bias bench).
xsnk vcx vmir vss vss sky130_fd_pr__nfet_01v8 w=16 l=1 nf=4 ad=4.64 as=4.64 pd=34.3 ps=34.3
xdcm vss vcm vss vss sky130_fd_pr__nfet_01v8 w=10 l=10 nf=1 ad=2.9 as=2.9 pd=20.6 ps=20.6
xoffcm vcm enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* buffer input common mode: pair-type diode at the pair's L, so VLI tracks the pair's threshold
xbli vli vli vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78
xdli vss vli vss vss sky130_fd_pr__nfet_01v8 w=10 l=10 nf=1 ad=2.9 as=2.9 pd=20.6 ps=20.6
xoffli vli enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* buffer tail: (VDD - Vgs)/R into the diode, whose copies at half its width make the buffer's tail
* The swing is this current times the buffer's load, a ratio of two res_high_po, and it follows VDD
* like the steal window: 0.21 to 0.23 V per side at 1.62 V and 0.29 to 0.31 V at 1.98 V (buffer
* bench). 8.8 kohm gives 107 uA at tt, 13 uA/um in the diode (L 0.5 table, vdsat 0.18 V), where its
* Vgs moves less with the current than at the former 25 uA/um (see the buffer's tail).
* The switch's 100 ohm is taken off the poly, as at the divider, so the current is unchanged.
xswbt vbttop enb vdd vdd sky130_fd_pr__pfet_01v8_hvt w=40 l=0.15 nf=4 ad=11.6 as=11.6 pd=82.3 ps=82.3
xrbt vbttop vbt vss sky130_fd_pr__res_high_po w=0.69 l=17.29
xbbt vbt vbt vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=4 ad=2.32 as=2.32 pd=18.32 ps=18.32
xoffbt vbt enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* drivers' enable: EN delayed on its rise by poly into MOS gate, and at once on its fall
* Until VCAS turns on the reference's cascode, the mirror line overshoots by about 100 mV and the
* slices would carry up to 1.6 times their current. The delay holds the steal gates high past that,
* 445 ns at tt and 355 to 584 ns over the corners as drawn, so the burst goes to VDD (wake_short
* bench, held power-down). The schematic gave 413 ns and 331 to 541 ns; the drawn wiring on NDLY,
* which the 2 um gate drives with a few uA, DLY and ENDLY adds the rest (design notes).
* The MOS capacitor is depleted below its threshold, which makes the start of the ramp fast.
xrdly en dly vss sky130_fd_pr__res_high_po w=0.35 l=230
xcdly vss dly vss vss sky130_fd_pr__nfet_01v8 w=10 l=10 nf=1 m=8 ad=2.9 as=2.9 pd=20.6 ps=20.6

* reset of the delay on EN's fall
* It must empty the node within 5 ns, faster than the bias lines fall, because any charge left
* shortens the delay: the drivers are released when the node passes 0.70 V (tt). A 0.42 um reset
* left 1.22 V after 20 ns of power-down at tt, the drivers were released 1 ns after EN rose, and
* the core's current overshot by 24% (13% at ss_cold). 8 um in 4 um fingers leaves at most 53 mV
* 5 ns after EN falls as drawn (ss_hot; 17 mV without the drawn EN, ENB and DLY wiring, 105 mV in
* 2 um fingers), and the drivers are released 445.3 ns after a 20 ns power-down at tt against
* 445.2 ns after a held one, within 0.4 ns of each other at every corner (wake_short bench).
* A power-down under 5 ns leaves part of the delay (88% after 4 ns at ss_hot), but the bias has
* hardly moved: after 2 ns the drivers are released 5 ns after EN rises at tt, and the core's
* current overshoots by 0.02%.
* In operation it leaks 3.5 nA from EN at ff_hot.
xrst dly enb vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16

* gate on the slow ramp: its dly devices are 2 um long, so the crowbar stays under 2 uA
xdn1 ndly dly dmid vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xdn2 dmid en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdp1 ndly dly vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xdp2 ndly en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* output, into the twelve drivers' EN inputs (about 60 fF)
xden endly ndly vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdep endly ndly vdd vdd sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends rfdac_bias
