// RF-DAC behavioural model for ngspice (OpenVAF). Continuous, so no event functions.
// The defaults are the model bench's figures at tt on the extracted core; model/rfdac_CORNER.spice
// holds a card for each corner.

`include "disciplines.vams"
`include "constants.vams"

module rfdac(vdd, vss, iref, lop, lon, d1, d0, range, outp, outn);
    inout vdd, vss, iref, lop, lon, d1, d0, range, outp, outn;
    electrical vdd, vss, iref, lop, lon, d1, d0, range, outp, outn;

    // internal states: the buffered LO across the switch gates (V), each bit's tail node
    // against the gates' common mode (V), and the share of each bit's tail and of the range
    // that is switched on (0 to 1)
    electrical gate, tail0, tail1, on0, on1, high;

    // bit currents at the reference current i_ref, switch gates at their common mode
    parameter real i_lsb_high = 0.001085 from (0:inf);
    parameter real i_msb_high = 0.00217 from (0:inf);
    parameter real i_lsb_low = 0.0002712 from (0:inf);
    parameter real i_msb_low = 0.0005424 from (0:inf);

    // reference input: the pin sinks i_ref at v_ref, with slope 1/r_ref
    parameter real i_ref = 0.000101 from (0:inf);
    parameter real v_ref = 0.8117;
    parameter real r_ref = 1128 from (0:inf);

    // LO input termination, and the buffer: a pair that limits at lo_swing across the switch
    // gates, into one pole that is lo_bw with every slice conducting and lo_bw_idle with none
    parameter real r_in = 49.3 from (0:inf);
    parameter real c_in = 1.203e-13 from [0:inf);
    parameter real lo_gain = 1.67 from (0:inf);
    parameter real lo_swing = 0.5626 from (0:inf);
    parameter real lo_bw = 4.185e+09 from (0:inf);
    parameter real lo_bw_idle = 4.459e+09 from (0:inf);

    // LO pair: at DC the share of each tail at OUTP is (1 + tanh(v_gate/v_sw))/2
    parameter real v_sw = 0.1494 from (0:inf);

    // tail capacitance of one conducting slice (four slices a unit in the high range, one in the low)
    parameter real c_slice = 1.048e-13 from [0:inf);

    // LO feedthrough, from each switch-gate line to its own output, less the neutraliser's
    parameter real c_ft = 1.751e-16;

    // outputs: to VSS on each side, and across, with the pairs' mean conductance while switching
    parameter real c_out = 2.481e-13 from [0:inf);
    parameter real c_across = 4.461e-14 from [0:inf);
    parameter real g_across = 0.0001308 from [0:inf);

    // data and range inputs: threshold as a share of VDD, width of the smooth step, tail lag
    parameter real threshold = 0.4709 from (0:1);
    parameter real width = 0.02 from (0:inf);
    parameter real tau = 2.941e-10 from (0:inf);

    // supply current of the bias and the buffer
    parameter real i_static = 0.006434 from [0:inf);

    real supply, reference, scale, target0, target1, target_high;
    real x0, x1, r, i_lsb, i_msb, slices, conducting, lo_tau;
    real v_gate, slope, on_p0, on_n0, on_p1, on_n1, tail_lsb, tail_msb;

    analog begin
        supply = V(vdd, vss);

        // The mirrors copy the current that the reference pin sinks. The copy never goes
        // negative, which also keeps the tail states defined while the operating point is found.
        reference = i_ref + (V(iref, vss) - v_ref) / r_ref;
        I(iref, vss) <+ reference;
        scale = reference / i_ref;
        scale = 0.5 * (scale + sqrt(scale * scale + 1e-6));

        // data and range after the drivers, with the tail's first-order lag
        target0 = 0.5 * (1 + tanh((V(d0, vss) - threshold * supply) / width));
        target1 = 0.5 * (1 + tanh((V(d1, vss) - threshold * supply) / width));
        target_high = 0.5 * (1 + tanh((V(range, vss) - threshold * supply) / width));
        I(on0) <+ V(on0) - target0;
        I(on0) <+ ddt(tau * V(on0));
        I(on1) <+ V(on1) - target1;
        I(on1) <+ ddt(tau * V(on1));
        I(high) <+ V(high) - target_high;
        I(high) <+ ddt(tau * V(high));
        x0 = V(on0);
        x1 = V(on1);
        r = V(high);

        i_lsb = scale * (r * i_lsb_high + (1 - r) * i_lsb_low);
        i_msb = scale * (r * i_msb_high + (1 - r) * i_msb_low);
        slices = 1 + 3 * r;

        // LO termination, and the buffer. A conducting pair loads the switch-gate lines more
        // than one whose tail is stolen, so the pole moves with the share of slices conducting.
        I(lop, vss) <+ V(lop, vss) / r_in + c_in * ddt(V(lop, vss));
        I(lon, vss) <+ V(lon, vss) / r_in + c_in * ddt(V(lon, vss));
        conducting = (x0 + 2 * x1) * slices / 12;
        lo_tau = (conducting / lo_bw + (1 - conducting) / lo_bw_idle) / (2 * `M_PI);
        I(gate) <+ V(gate) - lo_swing * tanh(lo_gain * V(lop, lon) / lo_swing);
        I(gate) <+ ddt(lo_tau * V(gate));
        v_gate = V(gate);

        // Each pair's devices are exponential in their gate-source voltage, which gives the
        // tanh split at DC. The tail node is a state: its capacitance charges through the pair
        // and discharges only through the mirror, so at 2f0 the pair can run partly class C.
        // A stolen tail keeps a trace of its current so that its state stays defined.
        slope = v_sw / 2;
        tail_lsb = i_lsb * (x0 + 1e-4);
        tail_msb = i_msb * (x1 + 1e-4);
        on_p0 = limexp((0.5 * v_gate - V(tail0)) / slope);
        on_n0 = limexp((-0.5 * v_gate - V(tail0)) / slope);
        on_p1 = limexp((0.5 * v_gate - V(tail1)) / slope);
        on_n1 = limexp((-0.5 * v_gate - V(tail1)) / slope);
        // Each tail's charge balance is divided by its current, so that its equation keeps the
        // same scale when the bit is stolen and the operating point stays well conditioned.
        I(tail0) <+ slices * c_slice / tail_lsb * ddt(V(tail0)) - (on_p0 + on_n0 - 1);
        I(tail1) <+ 2 * slices * c_slice / tail_msb * ddt(V(tail1)) - (on_p1 + on_n1 - 1);

        I(outp, vss) <+ tail_lsb * on_p0 + tail_msb * on_p1 - 0.5 * c_ft * ddt(v_gate);
        I(outn, vss) <+ tail_lsb * on_n0 + tail_msb * on_n1 + 0.5 * c_ft * ddt(v_gate);

        // output capacitance and the pairs' conductance
        I(outp, vss) <+ c_out * ddt(V(outp, vss));
        I(outn, vss) <+ c_out * ddt(V(outn, vss));
        I(outp, outn) <+ c_across * ddt(V(outp, outn)) + g_across * V(outp, outn);

        // a stolen tail flows from VDD through its steal device
        I(vdd, vss) <+ i_static + (1 - x0) * i_lsb + (1 - x1) * i_msb;
    end
endmodule
