* Whole-circuit bench fixture: supply, reference, LO, data and range resistors, and the balun.
* The including deck places the IP (transistors or model) between these nets and drives
* d1s, d0s and ranges.
.include $ROOT/tb/balun.spice
.include $ROOT/tb/ctune.spice

vsupply vdd 0 {vdd}

* reference: 100 uA with 1 Mohm in parallel
iref vdd iref 100u
rref vdd iref 1meg

* LO: 0 dBm available from a ground-referenced 50 ohm source on each side
vlop lops 0 sin(0 0.6325 2.45e9)
rlop lops lop 50
vlon lons 0 sin(0 -0.6325 2.45e9)
rlon lons lon 50

* data and range through 1 kohm
rd1 d1s d1 1k
rd0 d0s d0 1k
rrange ranges range 1k

xbalun outp outn vdd port balun ctune={ctune}
rport port 0 50
