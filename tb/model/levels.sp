* model bench: each code held 5 ns in each range, on the IP or on its model (dut.spice)
.include dut.spice

.param range_level={vdd}
vrange ranges 0 {range_level}

* codes 11, 10, 01, 00, 5 ns each (python3 -m meas.post levels --pwl D1 and D0)
vd1 d1s 0 pwl(0n {vdd} 10n {vdd} 10.1n 0)
vd0 d0s 0 pwl(0n {vdd} 5n {vdd} 5.1n 0 10n 0 10.1n {vdd} 15n {vdd} 15.1n 0)

.control
set num_threads=1
set wr_vecnames
tran 6.25p 20.1n
linearize v(port)
wrdata levels_high.dat v(port)

* a fresh circuit for the low range, as in the levels bench (coupled halves after alter)
alterparam range_level=0
reset
tran 6.25p 20.1n
linearize v(port)
wrdata levels_low.dat v(port)
.endc
.end
