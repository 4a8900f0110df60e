* model parameters of the data path: the drivers' threshold and the delay to the tail current
* Blocks rfdac_bias, rfdac_drv and rfdac_core: the LSB's four drivers, switch gates at the
* common mode, outputs on VDD, high range.

vsupply vdd 0 {vdd}
iref vdd iref 100u
rref vdd iref 1meg
xbias vdd 0 0 iref vdd vmir vcas vcm vli vbt enb endly rfdac_bias
egp gp 0 vcm 0 1
egn gn 0 vcm 0 1
voutp vdd outp 0
voutn vdd outn 0

* D0 through 1 kohm with 100 ps edges, up at 2 ns and down at 7 ns
vd0 d0s 0 pwl(0 0 2n 0 2.1n {vdd} 7n {vdd} 7.1n 0)
rd0 d0s d0 1k
xdrv0 vdd 0 d0 vdd vdd s0 rfdac_drv
xdrv1 vdd 0 d0 vdd vdd s1 rfdac_drv
xdrv2 vdd 0 d0 vdd vdd s2 rfdac_drv
xdrv3 vdd 0 d0 vdd vdd s3 rfdac_drv
xcore vdd 0 gp gn vmir vcas vdd vdd enb s0 s1 s2 s3 vdd vdd vdd vdd vdd vdd vdd vdd outp outn rfdac_core

* a fifth driver alone for the threshold
vdc dc 0 0
xdrvdc vdd 0 dc vdd vdd sdc rfdac_drv

.control
set num_threads=1

* the sweep covers every corner's supply
dc vdc 0 2 5m
let supply = v(vdd)[0]
let half = supply/2
meas dc v_threshold when v(sdc)=half > /dev/null
let threshold = v_threshold/supply
set v_threshold = "$&v_threshold"

tran 2p 12n
let tail = i(voutp) + i(voutn)
meas tran i_off avg tail from=1n to=2n > /dev/null
meas tran i_on avg tail from=6n to=7n > /dev/null
let i_half = (i_off + i_on)/2
meas tran t_d0_up when v(d0)=$v_threshold rise=1 > /dev/null
meas tran t_d0_down when v(d0)=$v_threshold fall=1 > /dev/null
meas tran t_on when tail=i_half rise=1 > /dev/null
meas tran t_off when tail=i_half fall=1 > /dev/null
let delay_on = t_on - t_d0_up
let delay_off = t_off - t_d0_down

echo "threshold = $&dc1.threshold"
echo "delay_on = $&delay_on"
echo "delay_off = $&delay_off"
echo "i_data_on = $&i_on"
.endc
.end
