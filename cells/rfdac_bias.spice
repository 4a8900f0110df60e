* RF-DAC bias: reference diode, cascode bias, switch-gate common mode, buffer biases

.subckt rfdac_bias vdd vss iref vmir vcas vcm vli vbt

* reference: low-voltage cascode diode, 4 fingers of the core's 11 for 100 uA against 275 uA
xrc iref vcas rmid vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=4 ad=1.16 as=1.16 pd=10.3 ps=10.3
xrm rmid iref vss vss sky130_fd_pr__nfet_01v8 w=16 l=1 nf=4 ad=4.64 as=4.64 pd=34.3 ps=34.3
* mirror line filter with the core's 2 pF, keeps the tail kicks off the reference
xrvm iref vmir vss sky130_fd_pr__res_high_po w=0.69 l=4.3

* copy of IREF into the PMOS mirror, uncascoded so that VCAS, which it feeds, can start
xcm pd iref vss vss sky130_fd_pr__nfet_01v8 w=16 l=1 nf=4 ad=4.64 as=4.64 pd=34.3 ps=34.3
xpd pd pd vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 nf=4 ad=5.8 as=5.8 pd=42.3 ps=42.3

* 100 uA sources from VDD, one per bias voltage: pfet_01v8 L 1 for output resistance
xpcas vcas pd vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 nf=4 ad=5.8 as=5.8 pd=42.3 ps=42.3
xpcm vcm pd vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 nf=4 ad=5.8 as=5.8 pd=42.3 ps=42.3
xpli vli pd vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 nf=4 ad=5.8 as=5.8 pd=42.3 ps=42.3
xpbt vbt pd vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 nf=4 ad=5.8 as=5.8 pd=42.3 ps=42.3

* cascode bias: nfet_01v8 L 0.5 table, 100 uA/um is gm/ID 2.3, Vgs 1.32 V. VCAS near 1.34 V
* leaves the mirrors 0.22 to 0.31 V over the corners (bias bench).
xbcas vcas vcas vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* switch-gate common mode: LO-type replica, nfet_01v8 L 0.15 table, 143 uA/um is gm/ID 3.2.
* Its overdrive covers an LO device at I/2, its body effect, the tail's 0.3 V and 50 mV, so the
* tail sits 0.30 to 0.40 V at the LO crossing over the corners (bias bench).
xbcm vcm vcm vss vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98
xdcm vss vcm vss vss sky130_fd_pr__nfet_01v8 w=10 l=10 nf=1 ad=2.9 as=2.9 pd=20.6 ps=20.6

* buffer input common mode: pair-type diode at the pair's L, so VLI tracks the pair's threshold
xbli vli vli vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78
xdli vss vli vss vss sky130_fd_pr__nfet_01v8 w=10 l=10 nf=1 ad=2.9 as=2.9 pd=20.6 ps=20.6

* buffer tail diode, w 4 l 0.5 per 100 uA of the buffer's tail
xbbt vbt vbt vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16
.ends rfdac_bias
