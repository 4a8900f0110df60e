* drv: steal-gate edges and delays of eight slice drivers on one data line
.include $ROOT/cells/rfdac_drv.spice

* the slice's steal device, with its junctions as extracted, and tail sink
* Two LO devices at the tt switch-gate common mode stand in for the LO pair at its crossing.
* Without them the tail falls below ground while S is low and the steal gate is bootstrapped,
* which shortens the edges.
.subckt steal_load S VCM VDD VSS
xst VDD S tail VSS sky130_fd_pr__nfet_01v8_lvt w=48 l=0.15 nf=24 ad=6.96 as=7.54 pd=54.96 ps=59.54
xlop VDD VCM tail VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=4 ad=2.32 as=2.32 pd=18.32 ps=18.32
xlon VDD VCM tail VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=4 ad=2.32 as=2.32 pd=18.32 ps=18.32
itail tail VSS 0.275m
* steal-gate wiring
* The drawn line is the sum of the capacitors on s5 in the core's capacitance extraction
* (13.1 fF, the same on every steal line). The top-level strap is taken as 100 um of met3 at
* 0.1 fF/um: 0.3 um wide at 12.37 aF/um2 of area and 40.99 aF/um of fringe on each edge is
* 86 aF/um in the kit's Magic technology file (100 aF/um at its maximum corner), rounded up.
cline S VSS 13.1f
cstrap S VSS 10f
.ends steal_load

* supplies, the drivers' own so their current is measured alone
vdd vdd 0 {vdd}
vdds vdds 0 {vdd}
vcm vcm 0 1.18

* data, 100 ps edges through 1 kohm, one toggle every 4 ns symbol
vdata dsrc 0 pwl(0 0 2n 0 2.1n {vdd} 6n {vdd} 6.1n 0 10n 0 10.1n {vdd} 14n {vdd} 14.1n 0 18n 0)
rdata dsrc d 1k

x1 vdd 0 d vdd vdd s1 rfdac_drv
x2 vdd 0 d vdd vdd s2 rfdac_drv
x3 vdd 0 d vdd vdd s3 rfdac_drv
x4 vdd 0 d vdd vdd s4 rfdac_drv
x5 vdd 0 d vdd vdd s5 rfdac_drv
x6 vdd 0 d vdd vdd s6 rfdac_drv
x7 vdd 0 d vdd vdd s7 rfdac_drv
x8 vdd 0 d vdd vdd s8 rfdac_drv

xl1 s1 vcm vdds 0 steal_load
xl2 s2 vcm vdds 0 steal_load
xl3 s3 vcm vdds 0 steal_load
xl4 s4 vcm vdds 0 steal_load
xl5 s5 vcm vdds 0 steal_load
xl6 s6 vcm vdds 0 steal_load
xl7 s7 vcm vdds 0 steal_load
xl8 s8 vcm vdds 0 steal_load

.control
set num_threads=1
save v(dsrc) v(s1) i(vdd) i(vdata)
tran 1p 18n
meas tran vhigh max v(dsrc) > /dev/null
let v10 = 0.1*vhigh
let v50 = 0.5*vhigh
let v90 = 0.9*vhigh

* S falls when D rises at 10 ns, and rises when D falls at 14 ns
meas tran s_fall trig v(s1) val=$&v90 fall=2 targ v(s1) val=$&v10 fall=2 > /dev/null
meas tran s_rise trig v(s1) val=$&v10 rise=2 targ v(s1) val=$&v90 rise=2 > /dev/null
meas tran delay_fall trig v(dsrc) val=$&v50 rise=2 targ v(s1) val=$&v50 fall=2 > /dev/null
meas tran delay_rise trig v(dsrc) val=$&v50 fall=2 targ v(s1) val=$&v50 rise=2 > /dev/null
meas tran idd avg i(vdd) from=2n to=18n > /dev/null
meas tran qin integ i(vdata) from=10n to=11n > /dev/null

let s_rise_ps = s_rise*1e12
let s_fall_ps = s_fall*1e12
let delay_rise_ps = delay_rise*1e12
let delay_fall_ps = delay_fall*1e12
let supply_ua = -idd*1e6
let cin_ff = -qin/(8*vhigh)*1e15
echo "s_rise_ps = $&s_rise_ps"
echo "s_fall_ps = $&s_fall_ps"
echo "delay_rise_ps = $&delay_rise_ps"
echo "delay_fall_ps = $&delay_fall_ps"
echo "supply_ua = $&supply_ua"
echo "cin_ff = $&cin_ff"
.endc

.end
