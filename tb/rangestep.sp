* rangestep: code 11 while RANGE steps low to high at 10 ns and back at 40 ns
.include $ROOT/tb/harness.spice

* range, through the harness's 1 kohm
vrange ranges 0 pwl(0n 0 10n 0 10.1n {vdd} 40n {vdd} 40.1n 0)

* code 11 throughout
vd1 d1s 0 {vdd}
vd0 d0s 0 {vdd}

.control
set num_threads=1
set wr_vecnames
* Steps up to 9 ps, with the envelope read on a 6.25 ps grid. Against 6.25 ps steps this
* moved the level errors by under 0.1% of a step and the timings by under 3 ps (design notes).
tran 6.25p 70.1n 0 9p
linearize v(port)
wrdata rangestep.dat v(port)
.endc
.end
