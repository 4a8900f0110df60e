* model parameters of the LO path: pin termination, buffer gain and phase, static supply current,
* and the outputs' conductance while the LO switches the pairs
* Blocks rfdac_bias, rfdac_lobuf and rfdac_core at code 11 and code 00, high range, outputs on VDD.

vsupply vdd 0 {vdd}

* reference and outputs on their own supplies, so vsupply carries the bias and the buffer
vddr vddr 0 {vdd}
iref vddr iref 100u
rref vddr iref 1meg
voutp vddr outp 0
voutn vddr outn 0

vlop lops 0 sin(0 0.6325 2.45e9)
rlop lops lop 50
vlon lons 0 sin(0 -0.6325 2.45e9)
rlon lons lon 50

xbias vdd 0 0 iref vdd vmir vcas vcm vli vbt enb endly rfdac_bias
xlobuf vdd 0 lop lon vli vbt vcm gp gn rfdac_lobuf
* steal gates follow VDD times the gain: 0 for code 11, 1 for code 00
esteal steal 0 vdd 0 0
xcore vdd 0 gp gn vmir vcas vdd vdd enb steal steal steal steal steal steal steal steal steal steal steal steal outp outn rfdac_core

.control
set num_threads=1
set wr_vecnames
let step = 1/(64*2.45e9)
tran $&step 8n
linearize v(lop) v(lon) v(gp) v(gn) i(vsupply) i(voutp) i(voutn)
wrdata lo.dat v(lop) v(lon) v(gp) v(gn) i(vsupply) i(voutp) i(voutn)

* OUTP 20 mV above VDD and OUTN 20 mV below. The pairs' conductance changes over each LO
* period, and the change in the average output currents gives its mean, which is what the
* tank sees at the carrier.
alter voutp dc=-0.02
alter voutn dc=0.02
tran $&step 8n
linearize i(voutp) i(voutn)
wrdata lo_offset.dat i(voutp) i(voutn)

* code 00: no tail conducts, so the pairs load the switch-gate lines less
alter voutp dc=0
alter voutn dc=0
alter esteal gain=1
tran $&step 8n
linearize v(lop) v(lon) v(gp) v(gn)
wrdata lo_idle.dat v(lop) v(lon) v(gp) v(gn)
.endc
.end
