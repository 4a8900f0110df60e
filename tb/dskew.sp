* dskew: the twelve steal gates' 50% crossings after D1 and D0 switch together, high range, LO off
.include $ROOT/tb/harness.spice

vrange ranges 0 {vdd}

* code 00 to 11 at 2 ns and back at 6 ns, the benches' 100 ps edges through the harness's 1 kohm
vd1 d1s 0 pwl(0 0 2n 0 2.1n {vdd} 6n {vdd} 6.1n 0)
vd0 d0s 0 pwl(0 0 2n 0 2.1n {vdd} 6n {vdd} 6.1n 0)

.control
set num_threads=1

* The LO is off. Running, it reaches the steal gates through the steal devices' overlap and moved
* the skew by 0.5 ps at tt (28.56 against 29.08 ps with the placeholder straps), and the run took
* 65% longer.
alter @vlop[sin] = [ 0 0 2.45e9 ]
alter @vlon[sin] = [ 0 0 2.45e9 ]

save v(d1s) v(xdut.s0) v(xdut.s1) v(xdut.s2) v(xdut.s3) v(xdut.s4) v(xdut.s5) v(xdut.s6) v(xdut.s7) v(xdut.s8) v(xdut.s9) v(xdut.s10) v(xdut.s11)
tran 1p 9n 0 2p

* the gates fall when the data rises, and rise when it falls
meas tran vhigh max v(d1s) > /dev/null
let half = vhigh/2
let fall = vector(12)
let rise = vector(12)
let gate = 0
while gate < 12
  unlet crossing
  meas tran crossing when v(xdut.s$&gate)=$&half fall=1 > /dev/null
  let fall[gate] = crossing*1e12
  unlet crossing
  meas tran crossing when v(xdut.s$&gate)=$&half rise=1 > /dev/null
  let rise[gate] = crossing*1e12
  let gate = gate + 1
end

let edges = vector(2)
let edges[0] = vecmax(fall) - vecmin(fall)
let edges[1] = vecmax(rise) - vecmin(rise)
let skew = vecmax(edges)
let skew_rise = edges[0]
let skew_fall = edges[1]
let groups_rise = mean(fall[4,11]) - mean(fall[0,3])
let groups_fall = mean(rise[4,11]) - mean(rise[0,3])
echo "skew_ps = $&skew"
echo "skew_data_rise_ps = $&skew_rise"
echo "skew_data_fall_ps = $&skew_fall"
echo "d1_minus_d0_data_rise_ps = $&groups_rise"
echo "d1_minus_d0_data_fall_ps = $&groups_fall"
.endc
.end
