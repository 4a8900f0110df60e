* model parameters at DC: bit currents, reference pin, the LO pair's switching voltage
* Blocks rfdac_bias and rfdac_core, switch gates at the common mode, outputs on VDD.

vsupply vdd 0 {vdd}
iref vdd iref 100u
rref vdd iref 1meg
xbias vdd 0 0 iref vdd vmir vcas vcm vli vbt enb endly rfdac_bias

* switch gates apart by vgate about the common mode
vgate gate 0 0
bgp gp 0 v = v(vcm) + 0.5*v(gate)
bgn gn 0 v = v(vcm) - 0.5*v(gate)

vrange range 0 {vdd}
vlsb lsb 0 0
vmsb msb 0 {vdd}
voutp vdd outp 0
voutn vdd outn 0
xcore vdd 0 gp gn vmir vcas range vdd enb lsb lsb lsb lsb msb msb msb msb msb msb msb msb outp outn rfdac_core

.control
set num_threads=1

* code 01 and code 10, high range
op
let i_lsb_high = i(voutp) + i(voutn)
let v_ref = v(iref)
let i_ref = 100u + (v(vdd) - v(iref))/1meg
alter vlsb dc={vdd}
alter vmsb dc=0
op
let i_msb_high = i(voutp) + i(voutn)

* the same in the low range
alter vrange dc=0
op
let i_msb_low = i(voutp) + i(voutn)
alter vlsb dc=0
alter vmsb dc={vdd}
op
let i_lsb_low = i(voutp) + i(voutn)

* reference pin's slope, 10 uA more
alter vrange dc={vdd}
alter iref dc=110u
op
let r_ref = (v(iref) - op1.v_ref)/(10u - (v(iref) - op1.v_ref)/1meg)
alter iref dc=100u

* code 11, high range: the share of the tails at OUTP against the switch gates' difference
alter vmsb dc=0
dc vgate -0.6 0.6 2m
let share = i(voutp)/(i(voutp) + i(voutn))
meas dc v_up when share=0.880797 > /dev/null
meas dc v_down when share=0.119203 > /dev/null
let v_sw = (v_up - v_down)/2

echo "i_lsb_high = $&op1.i_lsb_high"
echo "i_msb_high = $&op2.i_msb_high"
echo "i_lsb_low = $&op4.i_lsb_low"
echo "i_msb_low = $&op3.i_msb_low"
echo "i_ref = $&op1.i_ref"
echo "v_ref = $&op1.v_ref"
echo "r_ref = $&op5.r_ref"
echo "v_sw = $&v_sw"
let v_offset = (v_up + v_down)/2
echo "v_sw_offset = $&v_offset"
.endc
.end
