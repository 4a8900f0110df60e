* balun: primary Q, loaded Q and loss at 2.45 GHz
.include $ROOT/tb/balun.spice
.include $ROOT/tb/ctune.spice

* primary alone across OUTP-OUTN, port open
vddq vddq 0 0
iq qn qp ac 1
xq qp qn vddq qport balun ctune=1e-18
rq qport 0 1e12

* whole balun, driven by a differential current as the core drives it
* ccore, the core's own output capacitance across the primary at code 11, comes with ctune
vdd vdd 0 0
xload_core outp outn core_cap
.subckt core_cap a b
c1 a b {ccore}
.ends
id outn outp ac 1
xb outp outn vdd port balun ctune={ctune}
rport port 0 50

* common mode of the outputs at 2f0 against the centre tap
vddc vddc 0 0
icm 0 cm ac 1
vcmp cm cmp 0
vcmn cm cmn 0
xc cmp cmn vddc cport balun ctune={ctune}
rc cport 0 50

.control
set num_threads=1
ac lin 4001 1.5e9 5.5e9
let zq = v(qp) - v(qn)
let xq = imag(zq)
let rq = real(zq)
let zd = v(outp) - v(outn)
let zmag = abs(zd)
let pin = 0.5*real(zd)
let pport = 0.5*abs(v(port))^2/50
let zcm = abs(v(cm))
meas ac xl find xq at=2.45e9
meas ac rl find rq at=2.45e9
let qind = xl/rl
meas ac zpk max zmag
let xd = imag(zd)
meas ac fres when xd=0
let z3 = zpk/sqrt(2)
meas ac flo when zmag=z3 rise=1
meas ac fhi when zmag=z3 fall=1
let loaded = fres/(fhi-flo)
meas ac pinf0 find pin at=2.45e9
meas ac ppf0 find pport at=2.45e9
meas ac zcm2f0 find zcm at=4.9e9
let loss = 10*log10(pinf0/ppf0)
let fres_ghz = fres/1e9
let rtank = zpk
echo "inductor_q = $&qind"
echo "loaded_q = $&loaded"
echo "loss_db = $&loss"
echo "fres_ghz = $&fres_ghz"
echo "rtank_ohm = $&rtank"
echo "zcm_2f0_ohm = $&zcm2f0"
.endc
.end
