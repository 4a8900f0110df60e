* shutdown: EN falls at 10 ns with code 11 applied and the LO running, high range
.include $ROOT/tb/enable.spice

vrange ranges 0 {vdd}
vd1 d1s 0 {vdd}
vd0 d0s 0 {vdd}

* EN falls at 10 ns (meas.post shutdown reads the same time)
ven ens 0 pwl(0 {vdd} 10n {vdd} 10.1n 0)

.control
set num_threads=1
set wr_vecnames
save v(port) v(xdut.vmir) v(xdut.vcas) v(xdut.gp)
* steps up to 12.5 ps, because the row reads tens of dB
tran 6.25p 200n 0 12.5p

* bias lines 100 ns after EN falls
meas tran vmir_100ns find v(xdut.vmir) at=110.05n > /dev/null
meas tran vcas_100ns find v(xdut.vcas) at=110.05n > /dev/null
meas tran gp_100ns find v(xdut.gp) at=110.05n > /dev/null
let vmir_mv = vmir_100ns*1e3
let vcas_mv = vcas_100ns*1e3
let gp_mv = gp_100ns*1e3
echo "vmir_100ns_mv = $&vmir_mv"
echo "vcas_100ns_mv = $&vcas_mv"
echo "gp_100ns_mv = $&gp_mv"
linearize v(port)
wrdata shutdown.dat v(port)
.endc
.end
