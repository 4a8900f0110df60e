* Start-up bench body: the whole circuit on a supply ramp, with the reference present and late, and EN late
.include $ROOT/cells/rfdac.spice
.include $ROOT/tb/straps.spice
.include $ROOT/tb/balun.spice
.include $ROOT/tb/ctune.spice

* KLU runs the whole circuit's transients 20 to 28% faster than the default solver, with
* the same figures to the printed digit in the levels, pam4 and shutdown benches at tt, and within
* 0.01% in the startup bench
.option klu

* timing: supply ramp, the late reference's delay and rise, and the reading 1 us after both are up
.param tramp=2u
.param tlate=1u
.param tedge=1u
.param tready=1u
.param f0=2.45e9

* runs: 0 starts from the operating point at full supply and reference, 1 has the reference
* rise with the supply, 2 has it start tlate after the supply is up, and 3 has the reference
* rise with the supply and EN rise tlate after the supply is up. EN rises with the supply in
* the other runs. The including deck sets tlead, how long the LO runs before the reading (from
* t = 0 at most, and at most 1 us in run 0).
.param run=0
.param vstart={run == 0 ? 1 : 0}
.param istart={run == 0 ? 1 : 0}
.param tiref={run == 2 ? tramp + tlate : 1p}
.param trise={run == 2 ? tedge : tramp}
.param enlate={run == 3 ? 1 : 0}
.param ten={tramp + tlate}
.param tread={run == 0 ? min(tlead, 1u) : (run == 3 ? ten + tready : tiref + trise + tready)}
.param tlo={max(tread - tlead, 0)}
.csparam tread={tread}
.csparam tfrom={tread - 10/f0}

* supply, and the logic that drives code 11 and the high range from it through 1 kohm
vsupply vdd 0 pwl(0 {vstart*vdd} {tramp} {vdd})
vlogic logic 0 pwl(0 {vstart*vdd} {tramp} {vdd})
rd1 logic d1 1k
rd0 logic d0 1k
rrange logic range 1k

* EN with the supply, or low until ten and then a 100 ps edge
ven ens 0 pwl(0 {vstart*vdd} {tramp} {(1 - enlate)*vdd} {ten} {(1 - enlate)*vdd} {ten + 100p} {vdd})
ren ens en 1k

* reference: 100 uA mirrored from the supply by a PMOS pair, with 1 Mohm in parallel
* A current source alone drove IREF to 7 V while the supply was at 0.9 V, so the output
* must stop at the supply as a real reference does.
iref0 rgate 0 pwl(0 {istart*100u} {tiref} {istart*100u} {tiref + trise} 100u)
xrefd rgate rgate vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 nf=4 ad=5.8 as=5.8 pd=42.3 ps=42.3
xrefo iref rgate vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 nf=4 ad=5.8 as=5.8 pd=42.3 ps=42.3
rref vdd iref 1meg

* LO: 0 dBm available from a ground-referenced 50 ohm source on each side
vlop lops 0 sin(0 0.6325 {f0} {tlo})
rlop lops lop 50
vlon lons 0 sin(0 -0.6325 {f0} {tlo})
rlon lons lon 50

* A breakpoint where the LO starts restarts the time step small. Without it the steps stayed
* near 7 ns for 50 ns and the LO went unresolved.
vmark mark 0 pwl(0 0 {tlo + 1p} 0 {tlo + 2p} 1)
rmark mark 0 1k

* the IP, and the straps between its blocks on its nets
xdut vdd 0 iref lop lon d1 d0 range en outp outn rfdac
xstraps vdd 0 iref lop lon d1 d0 range en outp outn
+ xdut.vmir xdut.vcas xdut.vcm xdut.vli xdut.vbt xdut.enb xdut.endly xdut.gp xdut.gn xdut.s0 xdut.s1 xdut.s2 xdut.s3 xdut.s4 xdut.s5 xdut.s6 xdut.s7 xdut.s8 xdut.s9 xdut.s10 xdut.s11 rfdac_straps

* the balun's centre-tap feed carries the core's current, decoupled as on a board so that
* the reading holds no 2f0 ripple
vfeed vdd feed 0
rfeed feed tap 1
cfeed tap 0 1n
xbalun outp outn tap port balun ctune={ctune}
rport port 0 50

.control
set num_threads=1
save i(vfeed)

* working state, then the three ramps, each read as the core current over the last ten LO periods
tran 1n $&tread 0 10n
meas tran core_a avg i(vfeed) from=$&tfrom to=$&tread > /dev/null
let final_ma = core_a*1e3
set final_plot = $curplot
echo "core_final_ma = $&final_ma"

* reference present
alterparam run=1
reset
tran 1n $&tread 0 10n
meas tran core_a avg i(vfeed) from=$&tfrom to=$&tread > /dev/null
let with_pct = core_a*1e3/{$final_plot}.final_ma*100
echo "core_with_pct = $&with_pct"

* reference late
alterparam run=2
reset
tran 1n $&tread 0 10n
meas tran core_a avg i(vfeed) from=$&tfrom to=$&tread > /dev/null
let late_pct = core_a*1e3/{$final_plot}.final_ma*100
echo "core_late_pct = $&late_pct"

* EN late
alterparam run=3
reset
tran 1n $&tread 0 10n
meas tran core_a avg i(vfeed) from=$&tfrom to=$&tread > /dev/null
let en_pct = core_a*1e3/{$final_plot}.final_ma*100
echo "core_en_pct = $&en_pct"
.endc
