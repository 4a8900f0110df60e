* wake_short: EN low for 20 ns from operation and high again, then from a held power-down, code 11, high range, LO off
.include $ROOT/tb/enable.spice

* The LO is off, so the core's summed output current at the balun's centre tap stands in for
* the envelope, and the run costs seconds where the LO-resolved wake bench costs minutes.
.param lo_peak=0

* Gear integration, because at steps of 1 ns the trapezoidal rule leaves the centre tap's current
* ringing by about 4% from the release to the end of the run. Against a trapezoidal run at 10 ps
* steps (ss_cold) Gear reads the release 0.2 ns early, the settling 0.6 ns early and the current
* within 0.07% from 3 ns after the release.
.option method=gear

vrange ranges 0 {vdd}
vd1 d1s 0 {vdd}
vd0 d0s 0 {vdd}

* EN from the operating point in operation, low from 10 ns for low_ns, then high for 1.05 us.
* The held run starts from the power-down state instead, and EN rises at the same time in both.
.param low_ns=20
.param held=0
.param en_start={(1 - held)*vdd}
ven ens 0 pwl(0 {en_start} 10n {en_start} 10.1n 0 {10n + low_ns*1n} 0 {10.1n + low_ns*1n} {vdd})
.csparam tstop={1.06u + low_ns*1n}

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
save i(vtap) v(xdut.endly) v(ens) v(vdd) v(xdut.xbias.dly)

* after the short power-down, with the delay node 5 ns after EN falls
tran 0.1n $&tstop 0 1n
meas tran dly_5ns find v(xdut.xbias.dly) at=15.05n > /dev/null
echo "dly_5ns_v = $&dly_5ns"
linearize i(vtap) v(xdut.endly) v(ens) v(vdd)
wrdata wake_short.dat i(vtap) v(xdut.endly) v(ens) v(vdd)

* after a held power-down
alterparam held=1
reset
tran 0.1n $&tstop 0 1n
linearize i(vtap) v(xdut.endly) v(ens) v(vdd)
wrdata wake_held.dat i(vtap) v(xdut.endly) v(ens) v(vdd)
.endc
.end
