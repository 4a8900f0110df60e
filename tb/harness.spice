* Whole-circuit bench harness: the fixture with the IP on transistors.
* The including deck drives d1s, d0s and ranges.
.include $ROOT/cells/rfdac.spice
.include $ROOT/tb/straps.spice
.include $ROOT/tb/fixture.spice

* KLU runs the whole circuit's transients 20 to 28% faster than the default solver, with
* the same figures to the printed digit in the levels, pam4 and shutdown benches at tt, and within
* 0.01% in the startup bench
.option klu

* the IP, and the straps between its blocks on its nets
xdut vdd 0 iref lop lon d1 d0 range vdd outp outn rfdac
xstraps vdd 0 iref lop lon d1 d0 range vdd outp outn
+ xdut.vmir xdut.vcas xdut.vcm xdut.vli xdut.vbt xdut.enb xdut.endly xdut.gp xdut.gn xdut.s0 xdut.s1 xdut.s2 xdut.s3 xdut.s4 xdut.s5 xdut.s6 xdut.s7 xdut.s8 xdut.s9 xdut.s10 xdut.s11 rfdac_straps
