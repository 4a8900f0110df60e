* cout: the core's output capacitance across OUTP-OUTN at 2.45 GHz, codes 11 and 00
.include $ROOT/cells/rfdac_bias.spice
.include $ROOT/cells/rfdac_core.spice

* one core for each code, switch gates at the common mode, outputs on VDD
.subckt core_at_code vdd steal outp outn
iref vdd iref 100u
rref vdd iref 1meg
xbias vdd 0 0 iref vdd vmir vcas vcm vli vbt enb endly rfdac_bias
egp gp 0 vcm 0 1
egn gn 0 vcm 0 1
xcore vdd 0 gp gn vmir vcas vdd vdd enb steal steal steal steal steal steal steal steal steal steal steal steal outp outn rfdac_core
.ends core_at_code

vsupply vdd 0 {vdd}
vsteal00 steal00 0 {vdd}
voutp11 outp11 vdd dc 0 ac 0.5
voutn11 outn11 vdd dc 0 ac -0.5
voutp00 outp00 vdd dc 0 ac 0.5
voutn00 outn00 vdd dc 0 ac -0.5
x11 vdd 0 outp11 outn11 core_at_code
x00 vdd steal00 outp00 outn00 core_at_code

.control
set num_threads=1
ac lin 1 2.45e9 2.45e9
let cout11 = imag(-i(voutp11))/(2*pi*2.45e9)*1e15
let cout00 = imag(-i(voutp00))/(2*pi*2.45e9)*1e15
echo "cout11_ff = $&cout11"
echo "cout00_ff = $&cout00"
.endc
.end
