* bias: switch-gate common mode, tail headroom at the LO crossing, steal window at the buffer's own LO crest
.include $ROOT/cells/rfdac_bias.spice
.include $ROOT/cells/rfdac_lobuf.spice
.include $ROOT/cells/rfdac_core.spice
.include $ROOT/tb/strap.spice

vsupply vdd 0 {vdd}
iref vdd iref 100u
rref vdd iref 1meg
xbias vdd 0 0 iref vdd vmir vcas vcm vli vbt enb endly rfdac_bias

* the core at DC, its switch gates set about the common mode
egp gp 0 vcm 0 1
egn gn 0 vcm 0 1
vgp gpx gp 0
vgn gnx gn 0
vrange range 0 {vdd}
vd0 s0 0 0
vd1 s1 0 0
vd2 s2 0 0
vd3 s3 0 0
vd4 s4 0 0
vd5 s5 0 0
vd6 s6 0 0
vd7 s7 0 0
vd8 s8 0 0
vd9 s9 0 0
vd10 s10 0 0
vd11 s11 0 0
voutp vdd outp 0
voutn vdd outn 0
xcore vdd 0 gpx gnx vmir vcas range vdd enb s0 s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 s11 outp outn rfdac_core

* LO crest: the buffer as in the whole circuit, driving a second core held at code 00 through the straps
vddl vddl 0 {vdd}
irefl vddl irefl 100u
rrefl vddl irefl 1meg
xbiasl vddl 0 0 irefl vddl vmirl vcasl vcml vlil vbtl enbl endlyl rfdac_bias
vlop lops 0 dc 0 sin(0 0.6325 2.45e9)
rlop lops lop 50
vlon lons 0 dc 0 sin(0 -0.6325 2.45e9)
rlon lons lon 50
xlobuf vddl 0 lop lon vlil vbtl vcml lgp lgn rfdac_lobuf
xstrapl lgp lgn 0 gate_straps
xcorel vddl 0 lgp lgn vmirl vcasl vddl vddl enbl vddl vddl vddl vddl vddl vddl vddl vddl vddl vddl vddl vddl loutp loutn rfdac_core
vloutp vddl loutp 0
vloutn vddl loutn 0

.control
set num_threads=1

* LO crest above the gates' mean, larger side, over the last two periods
tran 4p 5n
let tfrom = 5n - 2/2.45e9
meas tran gp_max max v(lgp) from=$&tfrom to=5n > /dev/null
meas tran gn_max max v(lgn) from=$&tfrom to=5n > /dev/null
meas tran gp_mean avg v(lgp) from=$&tfrom to=5n > /dev/null
meas tran gn_mean avg v(lgn) from=$&tfrom to=5n > /dev/null
let crest_v = max(gp_max - gp_mean, gn_max - gn_mean)
let trough = -crest_v

* code 11 at the LO crossing
op
let vcm_v = v(vcm)
let vcas_v = v(vcas)
let vmir_v = v(vmir)
let vli_v = v(vli)
let vbt_v = v(vbt)
let tail_min_v = v(xcore.xs0.tail)
let mirror_vds_v = v(xcore.xs0.mid)
let slice_ua = (i(voutp) + i(voutn))/12*1e6
let bias_ua = -i(vsupply)*1e6 - 12*slice_ua


* code 00, the N-side gate at the LO trough, the P-side gate swept from the common mode upwards
alter vd0 dc={vdd}
alter vd1 dc={vdd}
alter vd2 dc={vdd}
alter vd3 dc={vdd}
alter vd4 dc={vdd}
alter vd5 dc={vdd}
alter vd6 dc={vdd}
alter vd7 dc={vdd}
alter vd8 dc={vdd}
alter vd9 dc={vdd}
alter vd10 dc={vdd}
alter vd11 dc={vdd}
alter vgn dc=$&tran1.trough
dc vgp 0 1.0 0.005
let leak = i(voutp)/(12*op1.slice_ua*1e-6)*100
let vg = v(gpx) - v(vcm)
meas dc onset find vg when leak=1
let tail_stolen_v = v(xcore.xs0.tail)[0]
let steal_margin_v = onset - tran1.crest_v
let window_margin_mv = (steal_margin_v - 0.15)*1e3
let headroom_margin_mv = (op1.tail_min_v - 0.3)*1e3
echo "vcm_v = $&op1.vcm_v"
echo "vcas_v = $&op1.vcas_v"
echo "vmir_v = $&op1.vmir_v"
echo "vli_v = $&op1.vli_v"
echo "vbt_v = $&op1.vbt_v"
echo "tail_min_v = $&op1.tail_min_v"
echo "headroom_margin_mv = $&headroom_margin_mv"
echo "mirror_vds_v = $&op1.mirror_vds_v"
echo "slice_ua = $&op1.slice_ua"
echo "bias_ua = $&op1.bias_ua"
echo "crest_v = $&tran1.crest_v"
echo "tail_stolen_v = $&tail_stolen_v"
echo "steal_margin_v = $&steal_margin_v"
echo "window_margin_mv = $&window_margin_mv"
.endc
.end
