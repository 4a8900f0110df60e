* steps: all twelve code changes once, each code held 5 ns, in each range
.include $ROOT/tb/harness.spice

* range, through the harness's 1 kohm
.param range_level={vdd}
vrange ranges 0 {range_level}

* code sequence of meas.post (python3 -m meas.post steps --pwl D1 and D0)
vd1 d1s 0 pwl(0n 0 20n 0 20.1n {vdd} 25n {vdd} 25.1n 0 30n 0 30.1n {vdd} 35n {vdd} 35.1n 0 40n 0 40.1n {vdd} 45n {vdd} 45.1n 0 50n 0 50.1n {vdd} 65n {vdd} 65.1n 0)
vd0 d0s 0 pwl(0n 0 10n 0 10.1n {vdd} 15n {vdd} 15.1n 0 30n 0 30.1n {vdd} 40n {vdd} 40.1n 0 45n 0 45.1n {vdd} 55n {vdd} 55.1n 0 60n 0 60.1n {vdd} 65n {vdd} 65.1n 0)

.control
set num_threads=1
set wr_vecnames

* Steps up to 9 ps, with the envelope read on a 6.25 ps grid. Against 6.25 ps steps this
* moved the level errors by under 0.1% of a step and the timings by under 3 ps (design notes).

* cascode line excursion over the code changes
tran 6.25p 70.1n 0 9p
let vcas_dev = abs(v(xdut.vcas) - v(xdut.vcas)[0])
meas tran vcas_high max vcas_dev from=5n to=70n > /dev/null
let vcas_high_mv = vcas_high*1e3
echo "vcas_excursion_high_mv = $&vcas_high_mv"
linearize v(port)
wrdata steps_high.dat v(port)
* A second transient after alter starts the balun's coupled halves from a false operating
* point in ngspice 45, so the low range reloads the circuit with its new parameter.
alterparam range_level=0
reset
tran 6.25p 70.1n 0 9p
let vcas_dev = abs(v(xdut.vcas) - v(xdut.vcas)[0])
meas tran vcas_low max vcas_dev from=5n to=70n > /dev/null
let vcas_low_mv = vcas_low*1e3
echo "vcas_excursion_low_mv = $&vcas_low_mv"
linearize v(port)
wrdata steps_low.dat v(port)
.endc
.end
