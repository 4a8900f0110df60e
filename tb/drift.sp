* drift: code 11 from the LO's start, then code 01 held 200 ns, high range
.include $ROOT/tb/harness.spice

* range, through the harness's 1 kohm
vrange ranges 0 {vdd}

* code 11 until 20 ns, then code 01 (meas.post drift reads the same times)
vd1 d1s 0 pwl(0n {vdd} 20n {vdd} 20.1n 0)
vd0 d0s 0 {vdd}

.control
set num_threads=1
set wr_vecnames
save v(port) v(xdut.vmir) v(xdut.vcas)
* Steps up to 9 ps, with the envelope read on a 6.25 ps grid. Against 6.25 ps steps this
* moved the level errors by under 0.1% of a step and the timings by under 3 ps (design notes).
tran 6.25p 221n 0 9p

* bias lines 4 ns and 200 ns after the change
meas tran vmir_early find v(xdut.vmir) at=24n > /dev/null
meas tran vmir_late find v(xdut.vmir) at=220n > /dev/null
meas tran vcas_early find v(xdut.vcas) at=24n > /dev/null
meas tran vcas_late find v(xdut.vcas) at=220n > /dev/null
let vmir_drift_mv = (vmir_late - vmir_early)*1e3
let vcas_drift_mv = (vcas_late - vcas_early)*1e3
echo "vmir_drift_mv = $&vmir_drift_mv"
echo "vcas_drift_mv = $&vcas_drift_mv"
linearize v(port)
wrdata drift.dat v(port)
.endc
.end
