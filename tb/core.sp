* core: unit currents at DC in each range, switch gates at the common mode
.include $ROOT/cells/rfdac_bias.spice
.include $ROOT/cells/rfdac_core.spice

vsupply vdd 0 {vdd}
iref vdd iref 100u
rref vdd iref 1meg
xbias vdd 0 0 iref vdd vmir vcas vcm vli vbt enb endly rfdac_bias

egp gp 0 vcm 0 1
egn gn 0 vcm 0 1
vrange range 0 {vdd}
vlsb lsb 0 0
vmsb msb 0 {vdd}
voutp vdd outp 0
voutn vdd outn 0
xcore vdd 0 gp gn vmir vcas range vdd enb lsb lsb lsb lsb msb msb msb msb msb msb msb msb outp outn rfdac_core

.control
set num_threads=1

* code 01 then code 10, high range
op
let i_lsb_high_ua = (i(voutp) + i(voutn))*1e6
alter vlsb dc={vdd}
alter vmsb dc=0
op
let i_msb_high_ua = (i(voutp) + i(voutn))*1e6

* the same in the low range
alter vrange dc=0
op
let i_msb_low_ua = (i(voutp) + i(voutn))*1e6
alter vlsb dc=0
alter vmsb dc={vdd}
op
let i_lsb_low_ua = (i(voutp) + i(voutn))*1e6

* code 00
alter vrange dc={vdd}
alter vlsb dc={vdd}
op
let i_off_na = (i(voutp) + i(voutn))*1e9

let ratio_high = op2.i_msb_high_ua/op1.i_lsb_high_ua
let ratio_low = op3.i_msb_low_ua/op4.i_lsb_low_ua
let range_high_low = (op1.i_lsb_high_ua + op2.i_msb_high_ua)/(op3.i_msb_low_ua + op4.i_lsb_low_ua)
echo "i_lsb_high_ua = $&op1.i_lsb_high_ua"
echo "i_msb_high_ua = $&op2.i_msb_high_ua"
echo "i_lsb_low_ua = $&op4.i_lsb_low_ua"
echo "i_msb_low_ua = $&op3.i_msb_low_ua"
echo "msb_over_lsb_high = $&ratio_high"
echo "msb_over_lsb_low = $&ratio_low"
echo "high_over_low = $&range_high_low"
echo "i_off_na = $&i_off_na"
.endc
.end
