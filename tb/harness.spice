* Whole-circuit bench harness: the fixture with the IP on transistors.
* The including deck drives d1s, d0s and ranges.
.include $ROOT/cells/rfdac.spice
.include $ROOT/tb/fixture.spice

* KLU runs the whole circuit's transients 20 to 28% faster than the default solver, with
* the same figures to the printed digit in the levels, pam4 and shutdown benches at tt, and within
* 0.01% in the startup bench
.option klu

xdut vdd 0 iref lop lon d1 d0 range vdd outp outn rfdac
