* model parameters at 2.45 GHz: output capacitance, LO feedthrough, tail capacitance
* Blocks rfdac_bias, rfdac_drv and rfdac_core, one copy for each measurement, switch gates at the
* common mode plus the AC on gpac and gnac, outputs on VDD.

.subckt core_at vdd data range gpac gnac outp outn
iref vdd iref 100u
rref vdd iref 1meg
xbias vdd 0 0 iref vdd vmir vcas vcm vli vbt enb endly rfdac_bias
egp gpdrive gpac vcm 0 1
egn gndrive gnac vcm 0 1
vgps gp gpdrive 0
vgns gn gndrive 0

* the drivers hold the steal gates, as in the IP
xdrv0 vdd 0 data vdd vdd s0 rfdac_drv
xdrv1 vdd 0 data vdd vdd s1 rfdac_drv
xdrv2 vdd 0 data vdd vdd s2 rfdac_drv
xdrv3 vdd 0 data vdd vdd s3 rfdac_drv
xdrv4 vdd 0 data vdd vdd s4 rfdac_drv
xdrv5 vdd 0 data vdd vdd s5 rfdac_drv
xdrv6 vdd 0 data vdd vdd s6 rfdac_drv
xdrv7 vdd 0 data vdd vdd s7 rfdac_drv
xdrv8 vdd 0 data vdd vdd s8 rfdac_drv
xdrv9 vdd 0 data vdd vdd s9 rfdac_drv
xdrv10 vdd 0 data vdd vdd s10 rfdac_drv
xdrv11 vdd 0 data vdd vdd s11 rfdac_drv
xcore vdd 0 gp gn vmir vcas range vdd enb s0 s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 s11 outp outn rfdac_core
.ends core_at

vsupply vdd 0 {vdd}
vhigh high 0 {vdd}

* code 11: outputs' admittances, AC on OUTP alone
voutp11 outp11 vdd dc 0 ac 1
voutn11 outn11 vdd dc 0 ac 0
x11 vdd high high 0 0 outp11 outn11 core_at

* code 00: the outputs' current for AC across the switch gates
vgp00 gp00 0 dc 0 ac 0.5
vgn00 gn00 0 dc 0 ac -0.5
voutp00 outp00 vdd 0
voutn00 outn00 vdd 0
x00 vdd 0 high gp00 gn00 outp00 outn00 core_at

* code 11: AC current into slice 0's tail, switch gates held
voutpt outpt vdd 0
voutnt outnt vdd 0
xt vdd high high 0 0 outpt outnt core_at
iinj 0 xt.xcore.xs0_tail dc 0 ac 1

.control
set num_threads=1
ac lin 1 2.45e9 2.45e9
let w = 2*pi*2.45e9

* currents into the core's outputs
let y11 = -i(voutp11)
let y21 = -i(voutn11)
let c_out = imag(y11 + y21)/w
let g_out = real(y11 + y21)
let c_across = -imag(y21)/w
let g_balanced = -real(y21)
let c_diff = c_out/2 + c_across

let i_diff = i(voutn00) - i(voutp00)
let c_ft = -imag(i_diff)/w

* The pair's gate-source capacitance is charged from the switch gates, so the current
* that leaves through the gate lines is not the tail's.
let v_tail = v(xt.xcore.xs0_tail)
let i_gates = i(v.xt.vgps) + i(v.xt.vgns)
let c_slice = imag((1 - i_gates)/v_tail)/w

let c_out_r = real(c_out)
let g_out_r = real(g_out)
let c_across_r = real(c_across)
let g_balanced_r = real(g_balanced)
let c_diff_r = real(c_diff)
let c_ft_r = real(c_ft)
let c_slice_r = real(c_slice)
echo "c_out = $&c_out_r"
echo "g_out = $&g_out_r"
echo "c_across = $&c_across_r"
echo "g_balanced = $&g_balanced_r"
echo "c_diff = $&c_diff_r"
echo "c_ft = $&c_ft_r"
echo "c_slice = $&c_slice_r"
.endc
.end
