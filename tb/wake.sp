* wake: EN rises at 10 ns after a long power-down, with code 11 applied and the LO running, high range
.include $ROOT/tb/enable.spice

vrange ranges 0 {vdd}
vd1 d1s 0 {vdd}
vd0 d0s 0 {vdd}

* The operating point is the held power-down state, and EN rises at 10 ns.
ven ens 0 pwl(0 0 10n 0 10.1n {vdd})

* The LO starts 290 ns after EN rises, about 40 ns before the earliest release of the five corners
* (ff_cold), because resolving it is most of the run's cost. meas.post fails the run if the
* drivers release less than 20 ns after the LO starts.
.param lo_start=300n

* A breakpoint where the LO starts restarts the time step small, as in the start-up bench.
vmark mark 0 pwl(0 0 {lo_start + 1p} 0 {lo_start + 2p} 1)
rmark mark 0 1k

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
save v(port) v(lops) v(ens) v(vdd) v(xdut.endly) v(xdut.vmir) v(xdut.vcas) i(vsupply) i(vpin)

* Steps up to 25 ps, with the envelope's 6.25 ps grid interpolated. Against a run at 6.25 ps
* steps this moves the settling time by under 1 ns and the overshoot by under 0.1% (design notes).
* The run ends 260 ns after the slowest corner's release (ss_hot), which leaves the last 40 ns
* for the settled level. Cut from 1.06 us, it read the same figures within 0.2 ns (design notes).
tran 6.25p 800n 0 25p

* the held state, the drivers' enable and the mirror line's overshoot
meas tran supply_pd avg i(vsupply) from=1n to=9n > /dev/null
meas tran iref_pd avg i(vpin) from=1n to=9n > /dev/null
meas tran vhigh max v(vdd) > /dev/null
let half = 0.5*vhigh
meas tran endly_at when v(xdut.endly)=$&half rise=1 > /dev/null
meas tran vmir_peak max v(xdut.vmir) from=10n to=800n > /dev/null
meas tran vmir_end find v(xdut.vmir) at=800n > /dev/null
meas tran vcas_end find v(xdut.vcas) at=800n > /dev/null
let supply_pd_ua = -supply_pd*1e6
let iref_pd_ua = iref_pd*1e6
let endly_ns = (endly_at - 10.05n)*1e9
let vmir_over_mv = (vmir_peak - vmir_end)*1e3
echo "held_supply_ua = $&supply_pd_ua"
echo "held_iref_ua = $&iref_pd_ua"
echo "endly_ns = $&endly_ns"
echo "vmir_over_mv = $&vmir_over_mv"
echo "vcas_end_v = $&vcas_end"
linearize v(port) v(lops) v(xdut.endly) v(ens) v(vdd)
wrdata wake.dat v(port) v(lops) v(xdut.endly) v(ens) v(vdd)
.endc
.end
