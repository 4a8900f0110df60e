* eye bench: PRBS-9 PAM-4 at 250 Mbaud, high range, on the model or on the ideal DAC (dut.spice)
* data.spice holds the D1 and D0 sources of meas.eye's schedule (python3 -m meas.eye --pwl D1 and D0).
.include dut.spice
.include data.spice

vrange ranges 0 {vdd}

.control
set num_threads=1
set wr_vecnames
tran 6.25p 2.1u
linearize v(port)
wrdata eye.dat v(port)
.endc
.end
