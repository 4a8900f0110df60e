* Power-mode bench fixture: the whole circuit with EN driven and a reference that the IP can open
* The including deck drives d1s, d0s, ranges and ens, and may set lo_peak and lo_start after the include.
.include $ROOT/cells/rfdac.spice
.include $ROOT/tb/straps.spice
.include $ROOT/tb/balun.spice
.include $ROOT/tb/ctune.spice

* KLU runs the whole circuit's transients 20 to 28% faster than the default solver, with
* the same figures to the printed digit in the levels, pam4 and shutdown benches at tt, and within
* 0.01% in the startup bench
.option klu

* supply of the IP's VDD pin and of the balun's centre tap
vsupply vdd 0 {vdd}

* reference: 100 uA mirrored by a PMOS pair from a supply of its own, with 1 Mohm in parallel
* In power-down the IP opens its reference pin, and an ideal current source would drive it to
* hundreds of volts. This one stops at its supply, as a real reference does. vpin reads the pin.
vrefsupply vref 0 {vdd}
iref0 rgate 0 100u
xrefd rgate rgate vref vref sky130_fd_pr__pfet_01v8 w=20 l=1 nf=4 ad=5.8 as=5.8 pd=42.3 ps=42.3
xrefo refout rgate vref vref sky130_fd_pr__pfet_01v8 w=20 l=1 nf=4 ad=5.8 as=5.8 pd=42.3 ps=42.3
rref vref refout 1meg
vpin refout iref 0

* LO: 0 dBm available from a ground-referenced 50 ohm source on each side
.param lo_peak=0.6325
.param lo_start=0
vlop lops 0 sin(0 {lo_peak} 2.45e9 {lo_start})
rlop lops lop 50
vlon lons 0 sin(0 {-lo_peak} 2.45e9 {lo_start})
rlon lons lon 50

* data, range and enable through 1 kohm
rd1 d1s d1 1k
rd0 d0s d0 1k
rrange ranges range 1k
ren ens en 1k

* the IP, and the straps between its blocks on its nets
xdut vdd 0 iref lop lon d1 d0 range en outp outn rfdac
xstraps vdd 0 iref lop lon d1 d0 range en outp outn
+ xdut.vmir xdut.vcas xdut.vcm xdut.vli xdut.vbt xdut.enb xdut.endly xdut.gp xdut.gn xdut.s0 xdut.s1 xdut.s2 xdut.s3 xdut.s4 xdut.s5 xdut.s6 xdut.s7 xdut.s8 xdut.s9 xdut.s10 xdut.s11 rfdac_straps

* vtap reads the core's summed output current at the balun's centre tap
vtap vdd tap 0
xbalun outp outn tap port balun ctune={ctune}
rport port 0 50
