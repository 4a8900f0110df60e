* lobuf: LO swing at the switch gates with the core's LO load and the gate-line straps
.include $ROOT/cells/rfdac_lobuf.spice
.include $ROOT/cells/rfdac_bias.spice
.include $ROOT/tb/strap.spice

.param f0=2.45e9

* one slice's LO pair and neutralisers, its tail sink ideal
.subckt lo_slice GP GN OUTP OUTN VDD VSS
xlop OUTP GP tail VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=4 ad=2.32 as=2.32 pd=18.32 ps=18.32
xlon OUTN GN tail VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=4 ad=2.32 as=2.32 pd=18.32 ps=18.32
xnep OUTN GP VDD VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=4 ad=2.32 as=2.32 pd=18.32 ps=18.32
xnen OUTP GN VDD VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=4 ad=2.32 as=2.32 pd=18.32 ps=18.32
itail tail VSS 0.275m
.ends lo_slice

* the core's load on the switch-gate lines
.subckt lo_load GP GN OUTP OUTN VDD VSS
x1 GP GN OUTP OUTN VDD VSS lo_slice
x2 GP GN OUTP OUTN VDD VSS lo_slice
x3 GP GN OUTP OUTN VDD VSS lo_slice
x4 GP GN OUTP OUTN VDD VSS lo_slice
x5 GP GN OUTP OUTN VDD VSS lo_slice
x6 GP GN OUTP OUTN VDD VSS lo_slice
x7 GP GN OUTP OUTN VDD VSS lo_slice
x8 GP GN OUTP OUTN VDD VSS lo_slice
x9 GP GN OUTP OUTN VDD VSS lo_slice
x10 GP GN OUTP OUTN VDD VSS lo_slice
x11 GP GN OUTP OUTN VDD VSS lo_slice
x12 GP GN OUTP OUTN VDD VSS lo_slice
* switch-gate wiring of the drawn core, 165 fF a line in its capacitance extraction (make extract)
cwp GP VSS 165f
cwn GN VSS 165f
.ends lo_load

* supplies, the buffer's own so its current is measured alone
vdd vdd 0 {vdd}
vddc vddc 0 {vdd}

* bias from the IP's own bias block, VLI moved by vdvli
vddb vddb 0 {vdd}
iref vddb iref 100u
rref vddb iref 1meg
xbias vddb 0 0 iref vddb vmir vcas vcm vlib vbt enb endly rfdac_bias
vdvli vli vlib 0

* LO, 0 dBm available from 50 ohm on each side, ground referenced
vlop sp 0 dc 0 sin(0 0.6325 {f0})
vlon sn 0 dc 0 sin(0 -0.6325 {f0})
rsp sp lop 50
rsn sn lon 50

xdut vdd 0 lop lon vli vbt vcm gp gn rfdac_lobuf

* load
xload gp gn outp outn vddc 0 lo_load
xstrap gp gn 0 gate_straps
rop vddc outp 100
ron vddc outn 100

.control
set num_threads=1
save v(gp) v(gn) i(vdd) v(vli)
let period = 1/2.45e9
let tstop = 5n
let tfrom = tstop - 2*period

* nominal VLI
tran 1p 5n
meas tran gp_max max v(gp) from=$&tfrom to=$&tstop > /dev/null
meas tran gp_min min v(gp) from=$&tfrom to=$&tstop > /dev/null
meas tran gn_max max v(gn) from=$&tfrom to=$&tstop > /dev/null
meas tran gn_min min v(gn) from=$&tfrom to=$&tstop > /dev/null
meas tran gp_mean avg v(gp) from=$&tfrom to=$&tstop > /dev/null
meas tran gn_mean avg v(gn) from=$&tfrom to=$&tstop > /dev/null
meas tran idd avg i(vdd) from=$&tfrom to=$&tstop > /dev/null
meas tran vli_dc avg v(vli) from=$&tfrom to=$&tstop > /dev/null
meas tran t_gp when v(gp)=gp_mean rise=1 td=$&tfrom > /dev/null
meas tran t_gn when v(gn)=gn_mean rise=1 td=$&tfrom > /dev/null
let swing_p = (gp_max - gp_min)/2
let swing_n = (gn_max - gn_min)/2
let swing_min = min(swing_p, swing_n)
let swing_margin = (swing_min - 0.2)*1e3
let supply = -idd*1e3
let phase = 360*(t_gn - t_gp)/period
if phase < 0
  let phase = phase + 360
end
let balance = 100*(swing_p - swing_n)/swing_min
echo "swing_p_v = $&swing_p"
echo "swing_n_v = $&swing_n"
echo "swing_min_v = $&swing_min"
echo "swing_margin_mv = $&swing_margin"
echo "supply_ma = $&supply"
echo "vcm_gate_v = $&gp_mean"
echo "vli_v = $&vli_dc"
echo "phase_deg = $&phase"
echo "balance_pct = $&balance"

* VLI 50 mV low
alter vdvli dc=-0.05
tran 1p 5n
meas tran lo_gp_max max v(gp) from=$&tfrom to=$&tstop > /dev/null
meas tran lo_gp_min min v(gp) from=$&tfrom to=$&tstop > /dev/null
meas tran lo_gn_max max v(gn) from=$&tfrom to=$&tstop > /dev/null
meas tran lo_gn_min min v(gn) from=$&tfrom to=$&tstop > /dev/null
let swing_lo = min(lo_gp_max - lo_gp_min, lo_gn_max - lo_gn_min)/2
echo "swing_min_vli_low_v = $&swing_lo"

* VLI 50 mV high
alter vdvli dc=0.05
tran 1p 5n
meas tran hi_gp_max max v(gp) from=$&tfrom to=$&tstop > /dev/null
meas tran hi_gp_min min v(gp) from=$&tfrom to=$&tstop > /dev/null
meas tran hi_gn_max max v(gn) from=$&tfrom to=$&tstop > /dev/null
meas tran hi_gn_min min v(gn) from=$&tfrom to=$&tstop > /dev/null
let swing_hi = min(hi_gp_max - hi_gp_min, hi_gn_max - hi_gn_min)/2
echo "swing_min_vli_high_v = $&swing_hi"
.endc

.end
