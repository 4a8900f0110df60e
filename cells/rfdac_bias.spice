* RF-DAC bias: reference diode, cascode bias, switch-gate common mode, buffer biases

.subckt rfdac_bias vdd vss iref en vmir vcas vcm vli vbt enb endly

* enable, inverted
xenbn enb en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xenbp enb en vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* reference input switch, open in power-down with the mirror line pulled to VSS
* The pin can't be held low instead, because the IP would then sink the whole reference.
xswn iref en vmir vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=5 ad=2.9 as=2.9 pd=22.9 ps=22.9
xswp iref enb vmir vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=10 ad=5.8 as=5.8 pd=45.8 ps=45.8
xoffmir vmir enb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* reference: low-voltage cascode diode, 4 fingers of the core's 11 for 100 uA against 275 uA
xrc vmir vcas rmid vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=4 ad=1.16 as=1.16 pd=10.3 ps=10.3
xrm rmid vmir vss vss sky130_fd_pr__nfet_01v8 w=16 l=1 nf=4 ad=4.64 as=4.64 pd=34.3 ps=34.3
* mirror line decoupling, about 20 pF of MOS gate on the reference node itself
* The mirror line is tied straight to the diode, with no filter resistor. The stolen slices' mirror
* drains step about 65 mV at a code change and kick the line through the mirrors' overlap, and a
* series resistor against the line's 7 pF held the recovery near 20 ns (drift bench). The 20 pF
* cuts the kick to about a fifth.
xdref vss vmir vss vss sky130_fd_pr__nfet_01v8 w=10 l=10 nf=1 m=24 ad=2.9 as=2.9 pd=20.6 ps=20.6

* copy of IREF into the PMOS mirror, uncascoded so that VCAS, which it feeds, can start
xcm pd vmir vss vss sky130_fd_pr__nfet_01v8 w=16 l=1 nf=4 ad=4.64 as=4.64 pd=34.3 ps=34.3
xpd pd pd vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 nf=4 ad=5.8 as=5.8 pd=42.3 ps=42.3
* PMOS gate line to VDD in power-down, so every copy stops
xoffpd pd en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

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
* lowest, so VCM = Vgs(LO, I/2) + X with X a resistor ratio of VDD. X is 0.31 V at 1.62 V and
* rises at high supply, where the window has room. The replica's source sits at X like the LO
* pair's on its tail, so its body effect matches, and its tempco is the LO pair's.
* 100 uA in 6 um is the LO pair's 17 uA/um at I/2 (nfet_01v8 L 0.15 table, gm/ID 12)
xbcm vcm vcm vcx vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=3 ad=1.74 as=1.74 pd=13.7 ps=13.7
* divider, 4.5k over 0.8k: 0.34 mA keeps the replica's 100 uA to 68 mV of X (bias bench)
* The divider's switch sits at its top, so that it opens the path and does not only short its foot.
xswcm vcmtop enb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16
xrca vcmtop vcx vss sky130_fd_pr__res_high_po w=1.41 l=18.5
xrcc vcx vss vss sky130_fd_pr__res_high_po w=1.41 l=2.27
xdcm vss vcm vss vss sky130_fd_pr__nfet_01v8 w=10 l=10 nf=1 ad=2.9 as=2.9 pd=20.6 ps=20.6
xoffcm vcm enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* buffer input common mode: pair-type diode at the pair's L, so VLI tracks the pair's threshold
xbli vli vli vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78
xdli vss vli vss vss sky130_fd_pr__nfet_01v8 w=10 l=10 nf=1 ad=2.9 as=2.9 pd=20.6 ps=20.6
xoffli vli enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* buffer tail: (VDD - Vgs)/R into the diode, w 4 l 0.5 per 100 uA of the buffer's tail
* The swing is this current times the buffer's load, a ratio of two res_high_po, so it no longer
* follows the resistor corner. It follows VDD instead, like the steal window: 0.22 V per side at
* 1.62 V and 0.29 V at 1.98 V (buffer bench). 8.8 kohm gives 97 uA at tt.
xswbt vbttop enb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16
xrbt vbttop vbt vss sky130_fd_pr__res_high_po w=0.69 l=17.5
xbbt vbt vbt vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16
xoffbt vbt enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* drivers' enable: EN delayed on its rise by poly into MOS gate, and at once on its fall
xrdly en dly vss sky130_fd_pr__res_high_po w=0.35 l=100
xcdly vss dly vss vss sky130_fd_pr__nfet_01v8 w=10 l=10 nf=1 m=5 ad=2.9 as=2.9 pd=20.6 ps=20.6
xdn1 ndly dly dmid vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdn2 dmid en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdp1 ndly dly vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdp2 ndly en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xden endly ndly vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdep endly ndly vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16
.ends rfdac_bias
