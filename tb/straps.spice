* Placeholder for the straps between the blocks, every capacitor zero, until the assembled top is
* extracted. make straps writes the real one with layout/straps.py from build/extracted/rfdac.spice,
* and make straps-update copies it here. Do not edit by hand.
.subckt rfdac_straps vdd vss iref lop lon d1 d0 range en outp outn vmir vcas vcm vli vbt enb endly gp gn s0 s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 s11
c_vdd_vss vdd vss 0.00000f
c_iref_vss iref vss 0.00000f
c_lop_vss lop vss 0.00000f
c_lon_vss lon vss 0.00000f
c_d1_vss d1 vss 0.00000f
c_d0_vss d0 vss 0.00000f
c_range_vss range vss 0.00000f
c_en_vss en vss 0.00000f
c_outp_vss outp vss 0.00000f
c_outn_vss outn vss 0.00000f
c_vmir_vss vmir vss 0.00000f
c_vcas_vss vcas vss 0.00000f
c_vcm_vss vcm vss 0.00000f
c_vli_vss vli vss 0.00000f
c_vbt_vss vbt vss 0.00000f
c_enb_vss enb vss 0.00000f
c_endly_vss endly vss 0.00000f
c_gp_vss gp vss 0.00000f
c_gn_vss gn vss 0.00000f
c_s0_vss s0 vss 0.00000f
c_s1_vss s1 vss 0.00000f
c_s2_vss s2 vss 0.00000f
c_s3_vss s3 vss 0.00000f
c_s4_vss s4 vss 0.00000f
c_s5_vss s5 vss 0.00000f
c_s6_vss s6 vss 0.00000f
c_s7_vss s7 vss 0.00000f
c_s8_vss s8 vss 0.00000f
c_s9_vss s9 vss 0.00000f
c_s10_vss s10 vss 0.00000f
c_s11_vss s11 vss 0.00000f
.ends rfdac_straps
