* bias lines: the bias block alone, EN high, its lines into the gates they drive (no DC load)
.include $ROOT/cells/rfdac_bias.spice

vsupply vdd 0 {vdd}
iref vdd iref 100u
rref vdd iref 1meg
xbias vdd 0 0 iref vdd vmir vcas vcm vli vbt enb endly rfdac_bias

.control
set num_threads=1
op
let supply_ua = -i(vsupply)*1e6
echo "vcas_v = $&v(vcas)"
echo "vmir_v = $&v(vmir)"
echo "vcm_v = $&v(vcm)"
echo "vli_v = $&v(vli)"
echo "vbt_v = $&v(vbt)"
echo "iref_v = $&v(iref)"
echo "supply_ua = $&supply_ua"
.endc
.end
