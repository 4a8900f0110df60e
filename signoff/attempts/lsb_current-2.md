# lsb_current, attempt 2

Layout 35aa6d6 (and eacc1a3, the same drawing): the mirror return strapped on met4 and met5 over 21 um (0.2 ohm end to end), the drawn core as merged on main.

On the bias block of 11e472e: 1052.2 uA at tt (`signoff run signoff/rfdac_core.toml -j 3` on eacc1a3), -1.84% from the schematic core's 1071.9 uA. On the bias block with its working point restored (b3556d0, schematic core 1084.8 uA): 1066.2 uA at tt, -1.72% (`signoff sim signoff/rfdac_core.toml core --corner tt --samples 0` on f1073b0). Unit ratios 2.0001 (high) and 2.0003 (low). Shorting one kind of net in private copies of the rc netlist put most of what remains in the source contacts of the mirrors (11 licons a strip at 185 ohm a cut), and the rest in the mid and tail nodes' contacts, because the cascode has about 75 mV across it at the DC crossing point.
