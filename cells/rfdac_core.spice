* RF-DAC core: twelve current-steering slices, tail mirrors, range switch, bias decoupling

* One slice: LO pair, neutraliser, steal device, cascoded tail segment.
* Junction areas: ad = as = 0.29 W, pd = ps = 2 (W + 0.29 nf).
.subckt rfdac_slice vdd vss gp gn outp outn s vmir vcas
* LO pair: nfet_01v8 L 0.15 table, 17 uA/um at I/2 is gm/ID 12, so 0.25 V per side switches it fully
xlop outp gp tail vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=4 ad=2.32 as=2.32 pd=18.3 ps=18.3
xlon outn gn tail vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=4 ad=2.32 as=2.32 pd=18.3 ps=18.3

* neutraliser, a copy of each LO device held off, gate-drain overlap across to the other output
xnep outn gp vdd vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=4 ad=2.32 as=2.32 pd=18.3 ps=18.3
xnen outp gn vdd vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=4 ad=2.32 as=2.32 pd=18.3 ps=18.3

* steal device: nfet_01v8_lvt L 0.15 table, 5.7 uA/um is gm/ID 18 and Vgs 0.62 V, low enough
* to hold the LO pair off at its crest. Three times the width first planned, for the steal
* window at ss_cold and ss_hot (bias bench).
xsteal vdd s tail vss sky130_fd_pr__nfet_01v8_lvt w=48 l=0.15 nf=24 ad=13.9 as=13.9 pd=110 ps=110

* cascode: nfet_01v8 L 0.15 table, 25 uA/um is gm/ID 10.3 and vdsat 0.11 V
xcas tail vcas mid vss sky130_fd_pr__nfet_01v8 w=11 l=0.15 nf=11 ad=3.19 as=3.19 pd=28.4 ps=28.4
* mirror segment: 11 fingers against the reference's 4 for 275 uA from 100 uA. nfet_01v8 L 1
* table, 6.25 uA/um is gm/ID 8.4 and vdsat 0.19 V, and 44 um2 of gate keeps a slice near 1% sigma.
xmir mid vmir vss vss sky130_fd_pr__nfet_01v8 w=44 l=1 nf=11 ad=12.8 as=12.8 pd=94.4 ps=94.4

.ends rfdac_slice

* One dummy column at each end of the drawn array: a slice's devices, every terminal on VSS,
* so the outer slices see the same neighbours as the inner ones.
.subckt rfdac_dummy vss
xdlop vss vss vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=4 ad=2.32 as=2.32 pd=18.3 ps=18.3
xdlon vss vss vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=4 ad=2.32 as=2.32 pd=18.3 ps=18.3
xdnep vss vss vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=4 ad=2.32 as=2.32 pd=18.3 ps=18.3
xdnen vss vss vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=4 ad=2.32 as=2.32 pd=18.3 ps=18.3
xdsteal vss vss vss vss sky130_fd_pr__nfet_01v8_lvt w=48 l=0.15 nf=24 ad=13.9 as=13.9 pd=110 ps=110
xdcas vss vss vss vss sky130_fd_pr__nfet_01v8 w=11 l=0.15 nf=11 ad=3.19 as=3.19 pd=28.4 ps=28.4
xdmir vss vss vss vss sky130_fd_pr__nfet_01v8 w=44 l=1 nf=11 ad=12.8 as=12.8 pd=94.4 ps=94.4
.ends rfdac_dummy

.subckt rfdac_core vdd vss gp gn vmir vcas range en enb s0 s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 s11 outp outn

* U0 (LSB): slices 0 to 3
xs0 vdd vss gp gn outp outn s0 vmir vcas rfdac_slice
xs1 vdd vss gp gn outp outn s1 vmir vcasr rfdac_slice
xs2 vdd vss gp gn outp outn s2 vmir vcasr rfdac_slice
xs3 vdd vss gp gn outp outn s3 vmir vcasr rfdac_slice

* U1 (MSB, first half): slices 4 to 7
xs4 vdd vss gp gn outp outn s4 vmir vcas rfdac_slice
xs5 vdd vss gp gn outp outn s5 vmir vcasr rfdac_slice
xs6 vdd vss gp gn outp outn s6 vmir vcasr rfdac_slice
xs7 vdd vss gp gn outp outn s7 vmir vcasr rfdac_slice

* U2 (MSB, second half): slices 8 to 11
xs8 vdd vss gp gn outp outn s8 vmir vcas rfdac_slice
xs9 vdd vss gp gn outp outn s9 vmir vcasr rfdac_slice
xs10 vdd vss gp gn outp outn s10 vmir vcasr rfdac_slice
xs11 vdd vss gp gn outp outn s11 vmir vcasr rfdac_slice

* range switch: the nine switched cascodes follow VCAS in the high range and sit at VSS in the low
* range. The transmission gate's few hundred ohms against nine cascode gates (about 0.2 pF) settle
* the switched line well inside a symbol.
* inverter four times the first width, to hold rangeb against the charge coupled in at code changes
xrinvn rangeb range vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16
* In power-down with RANGE high this PMOS is off with the supply across it, so it is hvt, 1.5 times
* wider for about the first width's drive. As pfet_01v8 it leaked about 1.5 uA at ff_hot (pd bench).
xrinvp rangeb range vdd vdd sky130_fd_pr__pfet_01v8_hvt w=12 l=0.15 nf=6 ad=3.48 as=3.48 pd=27.5 ps=27.5
xtgn vcasr range vcas vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16
xtgp vcasr rangeb vcas vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16
xoff vcasr rangeb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* bleeds: two weak devices, 4 um long, hold rangeb off the rail its inverter drives (about 2 mV
* above VSS in the high range, 9 mV below VDD in the low range at ff_cold), more than the 1 to 2 mV
* coupled in at code changes, so neither inverter device sees more than the supply across it.
* They draw about 16 uA in the high range and 27 uA in the low range at ff_cold, so EN gates them.
xbleedp rangeb enb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbleedn rangeb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* bias-line decoupling: 10 pF on the cascode line, 2 pF on the mirror line. An inverted gate gives
* about 8.4 fF/um2 (nfet_01v8_l1.csv reads 6 fF/um in saturation, two thirds of the full oxide).
xdcas vss vcas vss vss sky130_fd_pr__nfet_01v8 w=10 l=10 nf=1 m=12 ad=2.9 as=2.9 pd=20.6 ps=20.6
xdmir vss vmir vss vss sky130_fd_pr__nfet_01v8 w=10 l=10 nf=1 m=3 ad=2.9 as=2.9 pd=20.6 ps=20.6

* dummy columns at the array ends
xdum0 vss rfdac_dummy
xdum1 vss rfdac_dummy

.ends rfdac_core
