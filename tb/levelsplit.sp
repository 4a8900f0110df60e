* levelsplit: the levels bench's high-range run on eight copies, each with one cause of level error removed
.include $ROOT/cells/rfdac.spice
.include $ROOT/tb/straps.spice
.include $ROOT/tb/balun.spice
.include $ROOT/tb/ctune.spice

* The IP without its buffer, its switch gates taken from outside
.subckt dac_gates vdd vss iref gp gn d1 d0 range outp outn vcm vli vbt
xbias vdd vss vss iref vdd vmir vcas vcm vli vbt enb endly rfdac_bias
xdrv0 vdd vss d0 vdd vdd s0 rfdac_drv
xdrv1 vdd vss d0 range vdd s1 rfdac_drv
xdrv2 vdd vss d0 range vdd s2 rfdac_drv
xdrv3 vdd vss d0 range vdd s3 rfdac_drv
xdrv4 vdd vss d1 vdd vdd s4 rfdac_drv
xdrv5 vdd vss d1 range vdd s5 rfdac_drv
xdrv6 vdd vss d1 range vdd s6 rfdac_drv
xdrv7 vdd vss d1 range vdd s7 rfdac_drv
xdrv8 vdd vss d1 vdd vdd s8 rfdac_drv
xdrv9 vdd vss d1 range vdd s9 rfdac_drv
xdrv10 vdd vss d1 range vdd s10 rfdac_drv
xdrv11 vdd vss d1 range vdd s11 rfdac_drv
xcore vdd vss gp gn vmir vcas range vdd enb s0 s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 s11 outp outn rfdac_core
.ends dac_gates

vsupply vdd 0 {vdd}

* LO, data and range as in the harness, each copy behind its own resistors
vlop lops 0 sin(0 0.6325 2.45e9)
vlon lons 0 sin(0 -0.6325 2.45e9)
vd1 d1s 0 pwl(0n {vdd} 10n {vdd} 10.1n 0)
vd0 d0s 0 pwl(0n {vdd} 5n {vdd} 5.1n 0 10n 0 10.1n {vdd} 15n {vdd} 15.1n 0)

* fixed LO: the buffer loaded by a core that stays at code 11, copied onto the gates of b, d and e
irefr vdd irefr 100u
rrefr vdd irefr 1meg
rlopr lops lopr 50
rlonr lons lonr 50
xbiasr vdd 0 0 irefr vdd vmirr vcasr vcmr vlir vbtr enbr endlyr rfdac_bias
xlobufr vdd 0 lopr lonr vlir vbtr vcmr lgp lgn rfdac_lobuf
xcorer vdd 0 lgp lgn vmirr vcasr vdd vdd enbr 0 0 0 0 0 0 0 0 0 0 0 0 vdd vdd rfdac_core
efgp fgp 0 lgp 0 1
efgn fgn 0 lgn 0 1

* a: the whole circuit and its balun, as in the levels bench
irefa vdd irefa 100u
rrefa vdd irefa 1meg
rlopa lops lopa 50
rlona lons lona 50
rd1a d1s d1a 1k
rd0a d0s d0a 1k
rranga vdd ranga 1k
xduta vdd 0 irefa lopa lona d1a d0a ranga vdd outpa outna rfdac
xstrapsa vdd 0 irefa lopa lona d1a d0a ranga vdd outpa outna
+ xduta.vmir xduta.vcas xduta.vcm xduta.vli xduta.vbt xduta.enb xduta.endly xduta.gp xduta.gn xduta.s0 xduta.s1 xduta.s2 xduta.s3 xduta.s4 xduta.s5 xduta.s6 xduta.s7 xduta.s8 xduta.s9 xduta.s10 xduta.s11 rfdac_straps
xbaluna outpa outna vdd porta balun ctune={ctune}
rporta porta 0 50

* b: fixed LO, balun
irefb vdd irefb 100u
rrefb vdd irefb 1meg
rd1b d1s d1b 1k
rd0b d0s d0b 1k
rrangb vdd rangb 1k
xdutb vdd 0 irefb fgp fgn d1b d0b rangb outpb outnb vcmb vlib vbtb dac_gates
xbalunb outpb outnb vdd portb balun ctune={ctune}
rportb portb 0 50

* c: buffer, outputs held at VDD
irefc vdd irefc 100u
rrefc vdd irefc 1meg
rlopc lops lopc 50
rlonc lons lonc 50
rd1c d1s d1c 1k
rd0c d0s d0c 1k
rrangc vdd rangc 1k
xdutc vdd 0 irefc lopc lonc d1c d0c rangc vdd outpc outnc rfdac
xstrapsc vdd 0 irefc lopc lonc d1c d0c rangc vdd outpc outnc
+ xdutc.vmir xdutc.vcas xdutc.vcm xdutc.vli xdutc.vbt xdutc.enb xdutc.endly xdutc.gp xdutc.gn xdutc.s0 xdutc.s1 xdutc.s2 xdutc.s3 xdutc.s4 xdutc.s5 xdutc.s6 xdutc.s7 xdutc.s8 xdutc.s9 xdutc.s10 xdutc.s11 rfdac_straps
vopc vdd outpc 0
vonc vdd outnc 0

* d: fixed LO, outputs held at VDD
irefd vdd irefd 100u
rrefd vdd irefd 1meg
rd1d d1s d1d 1k
rd0d d0s d0d 1k
rrangd vdd rangd 1k
xdutd vdd 0 irefd fgp fgn d1d d0d rangd outpd outnd vcmd vlid vbtd dac_gates
vopd vdd outpd 0
vond vdd outnd 0

* e: fixed LO, 100 ohm from each output to VDD
irefe vdd irefe 100u
rrefe vdd irefe 1meg
rd1e d1s d1e 1k
rd0e d0s d0e 1k
rrange vdd rrange_n 1k
xdute vdd 0 irefe fgp fgn d1e d0e rrange_n outpe outne vcme vlie vbte dac_gates
rlpe vdd outpe 100
rlne vdd outne 100

* f: buffer, 100 ohm from each output to VDD
ireff vdd ireff 100u
rreff vdd ireff 1meg
rlopf lops lopf 50
rlonf lons lonf 50
rd1f d1s d1f 1k
rd0f d0s d0f 1k
rrangf vdd rangf 1k
xdutf vdd 0 ireff lopf lonf d1f d0f rangf vdd outpf outnf rfdac
xstrapsf vdd 0 ireff lopf lonf d1f d0f rangf vdd outpf outnf
+ xdutf.vmir xdutf.vcas xdutf.vcm xdutf.vli xdutf.vbt xdutf.enb xdutf.endly xdutf.gp xdutf.gn xdutf.s0 xdutf.s1 xdutf.s2 xdutf.s3 xdutf.s4 xdutf.s5 xdutf.s6 xdutf.s7 xdutf.s8 xdutf.s9 xdutf.s10 xdutf.s11 rfdac_straps
rlpf vdd outpf 100
rlnf vdd outnf 100

* g: the whole circuit and its balun, the outputs' common mode held by 10 ohm to VDD
irefg vdd irefg 100u
rrefg vdd irefg 1meg
rlopg lops lopg 50
rlong lons long 50
rd1g d1s d1g 1k
rd0g d0s d0g 1k
rrangg vdd rangg 1k
xdutg vdd 0 irefg lopg long d1g d0g rangg vdd outpg outng rfdac
xstrapsg vdd 0 irefg lopg long d1g d0g rangg vdd outpg outng
+ xdutg.vmir xdutg.vcas xdutg.vcm xdutg.vli xdutg.vbt xdutg.enb xdutg.endly xdutg.gp xdutg.gn xdutg.s0 xdutg.s1 xdutg.s2 xdutg.s3 xdutg.s4 xdutg.s5 xdutg.s6 xdutg.s7 xdutg.s8 xdutg.s9 xdutg.s10 xdutg.s11 rfdac_straps
xbalung outpg outng vdd portg balun ctune={ctune}
rportg portg 0 50
bcmpg outpg vdd i=0.1*((v(outpg)+v(outng))/2-v(vdd))
bcmng outng vdd i=0.1*((v(outpg)+v(outng))/2-v(vdd))

* h: the whole circuit and its balun, the switch gates' common mode held by 10 ohm to VCM
irefh vdd irefh 100u
rrefh vdd irefh 1meg
rloph lops loph 50
rlonh lons lonh 50
rd1h d1s d1h 1k
rd0h d0s d0h 1k
rrangh vdd rangh 1k
xbufh vdd 0 loph lonh vlih vbth vcmh gph gnh rfdac_lobuf
xduth vdd 0 irefh gph gnh d1h d0h rangh outph outnh vcmh vlih vbth dac_gates
xbalunh outph outnh vdd porth balun ctune={ctune}
rporth porth 0 50
bcmph gph vcmh i=0.1*((v(gph)+v(gnh))/2-v(vcmh))
bcmnh gnh vcmh i=0.1*((v(gph)+v(gnh))/2-v(vcmh))

.control
set num_threads=1
set wr_vecnames
save v(porta) v(portb) v(portg) v(porth) i(vopc) i(vonc) i(vopd) i(vond) v(outpe) v(outne) v(outpf) v(outnf) v(lgp) v(lgn) v(xduta.gp) v(xduta.gn)
tran 6.25p 20.1n
let full = v(porta)
let fixedlo = v(portb)
let held = i(vopc) - i(vonc)
let fixedlo_held = i(vopd) - i(vond)
let fixedlo_res = v(outpe) - v(outne)
let res = v(outpf) - v(outnf)
let gates = v(xduta.gp) - v(xduta.gn)
let fixed_gates = v(lgp) - v(lgn)
let outcm_held = v(portg)
let gatecm_held = v(porth)
linearize full fixedlo held fixedlo_held fixedlo_res res outcm_held gatecm_held gates fixed_gates
wrdata levelsplit.dat full fixedlo held fixedlo_held fixedlo_res res outcm_held gatecm_held gates fixed_gates
.endc
.end
