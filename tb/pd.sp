* pd: supply and reference current with EN low, the LO running and the data toggling, both ranges
.include $ROOT/tb/enable.spice

.param range_level={vdd}
vrange ranges 0 {range_level}
ven ens 0 0

* D0 toggles every 5 ns and D1 every 10 ns. The reading from 10 ns to 50 ns holds whole data
* periods and exactly 98 LO periods, so the edges' and the LO's charge cancel in the mean.
vd1 d1s 0 pulse(0 {vdd} 2n 100p 100p 9.9n 20n)
vd0 d0s 0 pulse(0 {vdd} 2n 100p 100p 4.9n 10n)

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
save i(vsupply) i(vpin) v(iref)
* steps of 6.25 ps read the same currents within 1% at tt
tran 25p 50n 0 25p
wrdata pd_high.dat i(vsupply) i(vpin) v(iref)
* a fresh circuit for the low range (coupled balun halves after alter, as in the levels bench)
alterparam range_level=0
reset
tran 25p 50n 0 25p
wrdata pd_low.dat i(vsupply) i(vpin) v(iref)
.endc
.end
