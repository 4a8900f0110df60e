* ctune: balun tuning at code 11, high range, and the core's output capacitance
.include $ROOT/tb/harness.spice

* code 11, high range
vrange ranges 0 {vdd}
vd1 d1s 0 {vdd}
vd0 d0s 0 {vdd}

.control
set num_threads=1
set wr_vecnames

* the committed tuning, then a sweep across it
tran 6.25p 10n
linearize v(port)
wrdata ctune_committed.dat v(port)
foreach value 0.25 0.30 0.35 0.40 0.45 0.50 0.55 0.60 0.65 0.70 0.75
  alterparam ctune = {$value*1e-12}
  reset
  tran 6.25p 10n
  linearize v(port)
  wrdata ctune_{$value}.dat v(port)
end
.endc
.end
