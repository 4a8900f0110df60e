* rangestep: code 11 while RANGE steps low to high at 10 ns and back at 40 ns
.include $ROOT/cells/rfdac.spice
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
vrange ranges 0 pwl(0n 0 10n 0 10.1n {vdd} 40n {vdd} 40.1n 0)
rrange ranges range 1k

xdut vdd 0 iref lop lon d1 d0 range outp outn rfdac
xbalun outp outn vdd port balun ctune={ctune}
rport port 0 50

* code 11 throughout
vd1 d1s 0 {vdd}
vd0 d0s 0 {vdd}

.control
set num_threads=1
set wr_vecnames
tran 6.25p 70.1n
linearize v(port)
wrdata rangestep.dat v(port)
.endc
.end
