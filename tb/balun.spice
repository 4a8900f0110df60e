* Lumped output balun, the benches' load (not part of the IP)

* One half of the centre-tapped primary. The series loss sets Q = 10 at 2.45 GHz.
.subckt balun_half a b
.param f0=2.45e9 xl=50 q=10
l1 a mid {xl/(2*3.14159265358979*f0)}
r1 mid b {xl/q}
.ends balun_half

* Primary halves of 50 ohm reactance each (100 ohm across OUTP-OUTN), centre tap
* on the supply. The ideal transformer shows the 50 ohm port as 250 ohm across
* the primary, so with the 1000 ohm inductor loss the tank is 200 ohm and the
* loaded Q is 2. ctune resonates the primary at 2.45 GHz together with the
* core's own output capacitance.
.subckt balun outp outn vdd port ctune=0.5p
.param n=2.2360680
xlp outp vdd balun_half
xln outn vdd balun_half
ct outp outn {ctune}

* ideal 5:1 impedance transformer
ep sec 0 outp outn {1/n}
vsense sec port 0
fp outp outn vsense {1/n}
.ends balun
