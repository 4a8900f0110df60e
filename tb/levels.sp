* levels: each code held 5 ns in each range, RANGE set before the run starts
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
vrange ranges 0 {vdd}
rrange ranges range 1k

xdut vdd 0 iref lop lon d1 d0 range outp outn rfdac
xbalun outp outn vdd port balun ctune={ctune}
rport port 0 50

* codes 11, 10, 01, 00, 5 ns each (python3 -m meas.post levels --pwl D1 and D0)
vd1 d1s 0 pwl(0n {vdd} 10n {vdd} 10.1n 0)
vd0 d0s 0 pwl(0n {vdd} 5n {vdd} 5.1n 0 10n 0 10.1n {vdd} 15n {vdd} 15.1n 0)

.control
set num_threads=1
set wr_vecnames
tran 6.25p 20.1n
linearize v(port)
wrdata levels_high.dat v(port)
alter vrange dc=0
tran 6.25p 20.1n
linearize v(port)
wrdata levels_low.dat v(port)
.endc
.end
