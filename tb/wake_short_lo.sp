* wake_short_lo: EN low for 20 ns from operation and high again, code 11, high range, the LO resolved from shortly before the drivers' release
.include $ROOT/tb/enable.spice

vrange ranges 0 {vdd}
vd1 d1s 0 {vdd}
vd0 d0s 0 {vdd}

* EN from the operating point in operation, low from 10 ns to 30 ns
ven ens 0 pwl(0 {vdd} 10n {vdd} 10.1n 0 30n 0 30.1n {vdd})

* The LO starts 300 ns after EN rises, about 30 ns before the earliest release of the five corners
* (ff_cold, wake_short bench), because resolving it costs about four fifths of the run. meas.post
* fails the run if the drivers release less than 20 ns after the LO starts.
.param lo_start=330n

* A breakpoint where the LO starts restarts the time step small, as in the start-up bench.
vmark mark 0 pwl(0 0 {lo_start + 1p} 0 {lo_start + 2p} 1)
rmark mark 0 1k

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
save v(port) v(lops) v(xdut.endly) v(ens) v(vdd)

* Steps up to 25 ps as in the wake bench. The run ends 600 ns after EN rises, so a wake-up that
* is not within 1% by 560 ns fails it, because meas.post reads the settled level over the last 40 ns.
tran 6.25p 630n 0 25p
linearize v(port) v(lops) v(xdut.endly) v(ens) v(vdd)
wrdata wake_short_lo.dat v(port) v(lops) v(xdut.endly) v(ens) v(vdd)
.endc
.end
