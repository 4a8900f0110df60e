* pam4: 48 symbols at 250 Mbaud after an 8 ns lead-in, high range
.include $ROOT/tb/harness.spice

* range, through the harness's 1 kohm
vrange ranges 0 {vdd}

* symbols of meas.post (python3 -m meas.post pam4 --pwl D1 and D0)
vd1 d1s 0 pwl(0n 0 24n 0 24.1n {vdd} 28n {vdd} 28.1n 0 32n 0 32.1n {vdd} 36n {vdd} 36.1n 0 44n 0 44.1n {vdd} 48n {vdd} 48.1n 0 52n 0 52.1n {vdd} 72n {vdd} 72.1n 0 88n 0 88.1n {vdd} 108n {vdd} 108.1n 0 112n 0 112.1n {vdd} 124n {vdd} 124.1n 0 128n 0 128.1n {vdd} 132n {vdd} 132.1n 0 152n 0 152.1n {vdd} 160n {vdd} 160.1n 0 164n 0 164.1n {vdd} 168n {vdd} 168.1n 0 172n 0 172.1n {vdd} 180n {vdd} 180.1n 0 184n 0 184.1n {vdd} 192n {vdd} 192.1n 0 196n 0 196.1n {vdd})
vd0 d0s 0 pwl(0n 0 16n 0 16.1n {vdd} 20n {vdd} 20.1n 0 32n 0 32.1n {vdd} 44n {vdd} 44.1n 0 48n 0 48.1n {vdd} 56n {vdd} 56.1n 0 64n 0 64.1n {vdd} 72n {vdd} 72.1n 0 84n 0 84.1n {vdd} 92n {vdd} 92.1n 0 96n 0 96.1n {vdd} 104n {vdd} 104.1n 0 116n 0 116.1n {vdd} 120n {vdd} 120.1n 0 124n 0 124.1n {vdd} 128n {vdd} 128.1n 0 132n 0 132.1n {vdd} 136n {vdd} 136.1n 0 144n 0 144.1n {vdd} 148n {vdd} 148.1n 0 160n 0 160.1n {vdd} 172n {vdd} 172.1n 0 184n 0 184.1n {vdd} 192n {vdd} 192.1n 0 196n 0 196.1n {vdd})

.control
set num_threads=1
set wr_vecnames
* Steps up to 9 ps, with the envelope read on a 6.25 ps grid. Against 6.25 ps steps this
* moved the level errors by under 0.1% of a step and the timings by under 3 ps (design notes).
tran 6.25p 201n 0 9p
linearize v(port) v(vdd) i(vsupply)
wrdata pam4.dat v(port) v(vdd) i(vsupply)
.endc
.end
