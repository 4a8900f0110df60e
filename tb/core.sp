* core: unit and slice currents at DC in each range, switch gates at the common mode
.include $ROOT/cells/rfdac_bias.spice
.include $ROOT/cells/rfdac_core.spice

vsupply vdd 0 {vdd}
iref vdd iref 100u
rref vdd iref 1meg
xbias vdd 0 iref vdd vmir vcas vcm vli vbt enb endly rfdac_bias

egp gp 0 vcm 0 1
egn gn 0 vcm 0 1
vrange range 0 {vdd}
vlsb lsb 0 0
vmsb msb 0 {vdd}
voutp vdd outp 0
voutn vdd outn 0
xcore vdd 0 gp gn vmir vcas range vdd enb s0 s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 s11 outp outn rfdac_core

* each steal gate follows its unit's source, less its own, which releases one slice alone
vs0 s0 lsb 0
vs1 s1 lsb 0
vs2 s2 lsb 0
vs3 s3 lsb 0
vs4 s4 msb 0
vs5 s5 msb 0
vs6 s6 msb 0
vs7 s7 msb 0
vs8 s8 msb 0
vs9 s9 msb 0
vs10 s10 msb 0
vs11 s11 msb 0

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

* each slice alone from code 00, high range, the others stolen, so the mirror return still
* carries the whole current
let release = -v(vdd)
set release = "$&release"
foreach slice 0 1 2 3 4 5 6 7 8 9 10 11
  alter vs$slice dc=$release
  op
  let i_slice_ua = (i(voutp) + i(voutn))*1e6
  echo "i_s{$slice}_ua = $&i_slice_ua"
  alter vs$slice dc=0
end
let slices = vector(12)
let slices[0] = op6.i_slice_ua
let slices[1] = op7.i_slice_ua
let slices[2] = op8.i_slice_ua
let slices[3] = op9.i_slice_ua
let slices[4] = op10.i_slice_ua
let slices[5] = op11.i_slice_ua
let slices[6] = op12.i_slice_ua
let slices[7] = op13.i_slice_ua
let slices[8] = op14.i_slice_ua
let slices[9] = op15.i_slice_ua
let slices[10] = op16.i_slice_ua
let slices[11] = op17.i_slice_ua
let slice_spread = (vecmax(slices) - vecmin(slices))/mean(slices)*100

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
echo "i_off_na = $&op5.i_off_na"
echo "slice_spread_pct = $&slice_spread"
.endc
.end
