* topdc: the whole IP's unit currents at DC in each range, and its mirror sources at code 11
vsupply vdd 0 {vdd}
iref vdd iref 100u
rref vdd iref 1meg

* no LO, so the switch gates sit at their common mode and each output takes half
rlop lop 0 50
rlon lon 0 50

vd1 d1 0 0
vd0 d0 0 {vdd}
vrange range 0 {vdd}
voutp vdd outp 0
voutn vdd outn 0
xdut vdd 0 iref lop lon d1 d0 range vdd outp outn rfdac

* Newton's method from zero fails on the resistance extraction after about 100 iterations of a
* second each, so noopiter starts with gmin stepping, which takes about 100 more (2 minutes an
* operating point at tt).
.option reltol=1e-3 klu noopiter

.control
set num_threads=1

* code 01 then code 10, high range
op
let i_lsb_high_ua = (i(voutp) + i(voutn))*1e6
echo "i_lsb_high_ua = $&i_lsb_high_ua"
alter vd1 dc={vdd}
alter vd0 dc=0
op
let i_msb_high_ua = (i(voutp) + i(voutn))*1e6
echo "i_msb_high_ua = $&i_msb_high_ua"

* the same in the low range
alter vrange dc=0
op
let i_msb_low_ua = (i(voutp) + i(voutn))*1e6
echo "i_msb_low_ua = $&i_msb_low_ua"
alter vd1 dc=0
alter vd0 dc={vdd}
op
let i_lsb_low_ua = (i(voutp) + i(voutn))*1e6
echo "i_lsb_low_ua = $&i_lsb_low_ua"

* code 11, high range
alter vrange dc={vdd}
alter vd1 dc={vdd}
op
let i_full_high_ua = (i(voutp) + i(voutn))*1e6
echo "i_full_high_ua = $&i_full_high_ua"
* mirror source probes
.endc
.end
