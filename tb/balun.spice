* Lumped output balun, the benches' load (not part of the IP)

* Centre-tapped primary of two coupled halves, 100 ohm of reactance across OUTP-OUTN at
* 2.45 GHz, centre tap on the supply. The halves are one winding, so they are coupled
* (k = 0.8): a differential current sees 2 L (1 + k), while the outputs' common mode at 2f0
* sees only the leakage L (1 - k). Uncoupled halves let that common mode swing and it reached
* the switch gates through the LO buffer (levelsplit bench, design notes). The series loss
* gives the primary Q = 10 across OUTP-OUTN. The ideal transformer shows the 50 ohm port as
* 250 ohm across the primary, so with the 1000 ohm inductor loss the tank is 200 ohm and the
* loaded Q is 2. ctune resonates the primary at 2.45 GHz together with the core's own output
* capacitance.
.subckt balun outp outn vdd port ctune=0.5p k=0.8
.param f0=2.45e9 xd=100 q=10 n=2.2360680
.param lhalf={xd/(2*(1+k))/(2*3.14159265358979*f0)}
lp outp midp {lhalf}
rp midp vdd {xd/(2*q)}
ln vdd midn {lhalf}
rn midn outn {xd/(2*q)}
kpn lp ln {k}
ct outp outn {ctune}

* ideal 5:1 impedance transformer
ep sec 0 outp outn {1/n}
vsense sec port 0
fp outp outn vsense {1/n}
.ends balun
