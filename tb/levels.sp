* levels: each code held 5 ns in each range, RANGE set before the run starts
.include $ROOT/tb/harness.spice

* range, through the harness's 1 kohm
.param range_level={vdd}
vrange ranges 0 {range_level}

* codes 11, 10, 01, 00, 5 ns each (python3 -m meas.post levels --pwl D1 and D0)
vd1 d1s 0 pwl(0n {vdd} 10n {vdd} 10.1n 0)
vd0 d0s 0 pwl(0n {vdd} 5n {vdd} 5.1n 0 10n 0 10.1n {vdd} 15n {vdd} 15.1n 0)

.control
set num_threads=1
set wr_vecnames
* Steps up to 9 ps, with the envelope read on a 6.25 ps grid. Against 6.25 ps steps this
* moved the level errors by under 0.1% of a step and the timings by under 3 ps (design notes).
tran 6.25p 20.1n 0 9p
set run_high = $curplot
linearize v(port)
wrdata levels_high.dat v(port)
* A second transient after alter starts the balun's coupled halves from a false operating
* point in ngspice 45, so the low range reloads the circuit with its new parameter.
alterparam range_level=0
reset
tran 6.25p 20.1n 0 9p
set run_low = $curplot
linearize v(port)
wrdata levels_low.dat v(port)

* Device voltages: the largest drain-source and drain-gate voltage of any core device over each
* run. The devices are symmetric, so the gate is taken against both diffusions.
define larger(a, b) (a > b ? a : b)
define ds(drain, source) vecmax(abs(drain - source))
define dg(drain, gate, source) larger(vecmax(abs(drain - gate)), vecmax(abs(source - gate)))
foreach run $run_high $run_low
  setplot $run
  let vds = 0
  let vdg = 0
  let out_vds = 0
  let out_vdg = 0

  * Nets inside the core are named here and in the slice loop below, as the extracted core
  * names them (flat, so a slice's tail is xs0_tail).
  let rangeb = v(xdut.xcore.rangeb)
  let vcasr = v(xdut.xcore.vcasr)

  * Slices 0 and 4 are the first of U0 and U1 and sit on VCAS, 1 and 5 on the switched line.
  * The other slices repeat one of these with the same data, so they see the same voltages.
  foreach slice 0 1 4 5
    let tail = v(xdut.xcore.xs{$slice}_tail)
    let mid = v(xdut.xcore.xs{$slice}_mid)
    let steal = v(xdut.s{$slice})
    let cascode = v(xdut.vcas)
    if $slice % 4
      let cascode = vcasr
    end

    * LO pair and neutralisers, the devices on the outputs
    let out_vds = larger(out_vds, ds(v(outp), tail))
    let out_vdg = larger(out_vdg, dg(v(outp), v(xdut.gp), tail))
    let out_vds = larger(out_vds, ds(v(outn), tail))
    let out_vdg = larger(out_vdg, dg(v(outn), v(xdut.gn), tail))
    let out_vds = larger(out_vds, ds(v(outn), v(vdd)))
    let out_vdg = larger(out_vdg, dg(v(outn), v(xdut.gp), v(vdd)))
    let out_vds = larger(out_vds, ds(v(outp), v(vdd)))
    let out_vdg = larger(out_vdg, dg(v(outp), v(xdut.gn), v(vdd)))

    * steal device, cascode, mirror segment
    let vds = larger(vds, ds(v(vdd), tail))
    let vdg = larger(vdg, dg(v(vdd), steal, tail))
    let vds = larger(vds, ds(tail, mid))
    let vdg = larger(vdg, dg(tail, cascode, mid))
    let vds = larger(vds, ds(mid, 0))
    let vdg = larger(vdg, dg(mid, v(xdut.vmir), 0))
  end

  * range inverter, transmission gate and pull-down
  let vds = larger(vds, ds(rangeb, 0))
  let vdg = larger(vdg, dg(rangeb, v(range), 0))
  let vds = larger(vds, ds(rangeb, v(vdd)))
  let vdg = larger(vdg, dg(rangeb, v(range), v(vdd)))
  let vds = larger(vds, ds(vcasr, v(xdut.vcas)))
  let vdg = larger(vdg, dg(vcasr, v(range), v(xdut.vcas)))
  let vdg = larger(vdg, dg(vcasr, rangeb, v(xdut.vcas)))
  let vds = larger(vds, ds(vcasr, 0))
  let vdg = larger(vdg, dg(vcasr, rangeb, 0))

  * decoupling, gate on the bias lines and diffusions on VSS
  let vdg = larger(vdg, dg(0, v(xdut.vcas), 0))
  let vdg = larger(vdg, dg(0, v(xdut.vmir), 0))
  let vds = larger(vds, out_vds)
  let vdg = larger(vdg, out_vdg)
end

let vds_high = {$run_high}.vds
let vds_low = {$run_low}.vds
let vdg_high = {$run_high}.vdg
let vdg_low = {$run_low}.vdg
let vds_max = larger(vds_high, vds_low)
let vdg_max = larger(vdg_high, vdg_low)
let out_vds_max = larger({$run_high}.out_vds, {$run_low}.out_vds)
let out_vdg_max = larger({$run_high}.out_vdg, {$run_low}.out_vdg)
echo "core_vds_high_v = $&vds_high"
echo "core_vds_low_v = $&vds_low"
echo "core_vdg_high_v = $&vdg_high"
echo "core_vdg_low_v = $&vdg_low"
echo "core_vds_max_v = $&vds_max"
echo "core_vdg_max_v = $&vdg_max"
echo "out_vds_max_v = $&out_vds_max"
echo "out_vdg_max_v = $&out_vdg_max"
.endc
.end
