* Whole-circuit bench harness: the fixture with the IP on transistors.
* The including deck drives d1s, d0s and ranges.
.include $ROOT/cells/rfdac.spice
.include $ROOT/tb/fixture.spice

xdut vdd 0 iref lop lon d1 d0 range vdd outp outn rfdac
