# lsb_current, attempt 3

Layout 049e708 (branch layout-core, not merged): two licon columns 0.2 um apart on the inner source strips of the mirrors and cascodes, with two columns of mcon and via1 above them, slice pitch 17.5 to 19.35 um, core 274.1 x 57.8 um.

`signoff run signoff/rfdac_core.toml -j 3` on 049e708: LSB current 1071.3 uA at tt, -1.24% from the schematic core's 1084.8 uA, still below 1074.15 uA. DRC clean, LVS match, unit ratios 2.0002 to 2.0003 at tt, ss_cold and ff_hot, dropped-via fault caught. More contacts in private copies reached 1072.8 uA at best. Each switch-gate line grew from 165.1 to 168.7 fF. Left out of the design: it widens the core by 10%, costs the LO swing about 0.7 mV, and would leave the slices with less contact drop than a drawn reference diode with one column, so the two would no longer cancel.
