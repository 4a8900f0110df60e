# lsb_current, attempt 1

The first draw of the second cut of the layout, before 35aa6d6 and not committed: mirror return strapped on 10 um of met4, VSS labelled at both ends, one licon column on every source and drain strip. Bias block of 11e472e, whose schematic core gives 1071.9 uA at tt.

`signoff sim signoff/rfdac_core.toml core --corner tt --samples 0` (rc extraction): LSB current 1045.8 uA at tt, -2.4% from the schematic core on the same bias. The mirror sources sat 1.0 to 2.6 mV above the pin (`layout/return_drop.py` on that netlist), because the extraction feeds the return from one VSS label.
