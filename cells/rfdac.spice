* RF-DAC top level
.subckt rfdac vdd vss iref lop lon d1 d0 range en outp outn
xbias vdd vss vss iref en vmir vcas vcm vli vbt enb endly rfdac_bias
xlobuf vdd vss lop lon vli vbt vcm gp gn rfdac_lobuf

* one driver per slice; the first slice of each unit stays on in the low range
xdrv0 vdd vss d0 vdd endly s0 rfdac_drv
xdrv1 vdd vss d0 range endly s1 rfdac_drv
xdrv2 vdd vss d0 range endly s2 rfdac_drv
xdrv3 vdd vss d0 range endly s3 rfdac_drv
xdrv4 vdd vss d1 vdd endly s4 rfdac_drv
xdrv5 vdd vss d1 range endly s5 rfdac_drv
xdrv6 vdd vss d1 range endly s6 rfdac_drv
xdrv7 vdd vss d1 range endly s7 rfdac_drv
xdrv8 vdd vss d1 vdd endly s8 rfdac_drv
xdrv9 vdd vss d1 range endly s9 rfdac_drv
xdrv10 vdd vss d1 range endly s10 rfdac_drv
xdrv11 vdd vss d1 range endly s11 rfdac_drv

xcore vdd vss gp gn vmir vcas range en enb s0 s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 s11 outp outn rfdac_core
.ends rfdac
