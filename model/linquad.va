// linquad chain model

`include "disciplines.vams"
`include "constants.vams"

module linquad(vdd, vss, iin, iout, iref, range, code0, code1, code2, code3, track);
    inout vdd, vss, iin, iout, iref;
    input range, code0, code1, code2, code3, track;
    electrical vdd, vss, iin, iout, iref, range, code0, code1, code2, code3, track;
    electrical q, r;

    // operating point at mid code
    parameter real vp0 = 0.3 from (0:inf);
    parameter real vq0 = 0.65 from (0:inf);
    parameter real vr0 = 0.3 from (0:inf);
    parameter real vout0 = 0.4 from (0:inf);
    parameter real vref0 = 0.4 from (0:inf);
    parameter real iout_dc = 0;
    parameter real iref0 = 10e-6;

    // small-signal values at mid code
    parameter real gm1 = 340e-6 from (0:inf);
    parameter real gm2 = 290e-6 from (0:inf);
    parameter real gm3 = 90e-6 from (0:inf);
    parameter real gmb1 = 35e-6 from [0:inf);
    parameter real gds1 = 1e-6 from [0:inf);
    parameter real gds2 = 1e-6 from [0:inf);
    parameter real gsink = 5e-6 from [0:inf);
    parameter real gsource = 5e-6 from [0:inf);
    parameter real gmb3 = 10e-6 from [0:inf);
    parameter real gds3 = 1e-6 from [0:inf);
    parameter real gmirror = 50e-6 from (0:inf);
    parameter real mirror = 11 from (0:inf);
    parameter real gout = 1e-7 from [0:inf);
    parameter real gref = 100e-6 from (0:inf);

    // capacitances, low range (RANGE = 0) and high range (RANGE = 1)
    // The source's 1 MOhm and 2 pF belong to the testbench, so its input pole forms there with Cp and the input here.
    parameter real cpq_low = 86e-12 from (0:inf);
    parameter real cpq_high = 20e-12 from (0:inf);
    parameter real cp_low = 3e-12 from [0:inf);
    parameter real cp_high = 3e-12 from [0:inf);
    parameter real cq_low = 1e-12 from [0:inf);
    parameter real cq_high = 1e-12 from [0:inf);
    parameter real cqr = 0.1e-12 from [0:inf);
    parameter real cr = 1e-12 from [0:inf);
    parameter real cout = 0.1e-12 from [0:inf);

    // mode of the card, 0 for IREF mode and 1 for tracking mode
    // A card holds the values of one mode, so the TRACK pin does not switch the model. It is only checked
    // against track_mode, and a level that disagrees is reported as an error.
    parameter integer track_mode = 0 from [0:1];

    // code scaling, I = Iu (n0 + CODE), n0 = 7 in IREF mode and 16 in tracking mode, with exponents below and
    // above mid code
    parameter real n0 = 7 from (0:inf);
    parameter real alpha_gm_low = 0.65 from [0:2];
    parameter real alpha_gm_high = 0.65 from [0:2];
    parameter real alpha_source_low = 1.0 from [0:3];
    parameter real alpha_source_high = 1.0 from [0:3];
    parameter real beta_p_low = 0 from [-2:2];
    parameter real beta_p_high = 0 from [-2:2];
    parameter real beta_q_low = 0 from [-2:2];
    parameter real beta_q_high = 0 from [-2:2];
    parameter real beta_r_low = 0 from [-2:2];
    parameter real beta_r_high = 0 from [-2:2];

    // width of the logic threshold, smooth so the solver sees no step
    parameter real vsmooth = 0.02 from (0:inf);

    real threshold, code, high, follow, current, scale_gm, scale_source, scale_p, scale_q, scale_r;
    real gp, gq, cpq, cp, cq;
    real vp, vq, vr, vo;

    analog begin
        // read the pins
        threshold = V(vdd, vss) / 2;
        high = 0.5 * (1 + tanh((V(range, vss) - threshold) / vsmooth));
        code = 0.5 * (1 + tanh((V(code0, vss) - threshold) / vsmooth))
             + 1.0 * (1 + tanh((V(code1, vss) - threshold) / vsmooth))
             + 2.0 * (1 + tanh((V(code2, vss) - threshold) / vsmooth))
             + 4.0 * (1 + tanh((V(code3, vss) - threshold) / vsmooth));

        // check TRACK against the card
        // The check waits for VDD above 0.6 V, because the solver starts from 0 V and the supply ramps up.
        // ngspice prints $error and runs on, so the message holds "error:" for the benches' log search.
        if (V(vdd, vss) > 0.6 && (V(track, vss) > threshold) != track_mode)
            $error("linquad model error: V(track) = %g V, but the card is for track_mode = %d", V(track, vss),
                   track_mode);

        // scale gm and the conductances with the DAC current, which follows IREF in IREF mode alone
        // The source at Q has its own exponent, because its gate line couples Q back into it.
        // The floor keeps pow() real while the operating point search passes through IREF near 0 V.
        follow = track_mode ? 0 : gref * (V(iref, vss) - vref0) / iref0;
        current = (n0 + code) / (n0 + 8) * max(0.01, 1 + follow);
        if (code < 8) begin
            scale_gm = pow(current, alpha_gm_low);
            scale_source = pow(current, alpha_source_low);
            scale_p = pow(current, beta_p_low);
            scale_q = pow(current, beta_q_low);
            scale_r = pow(current, beta_r_low);
        end else begin
            scale_gm = pow(current, alpha_gm_high);
            scale_source = pow(current, alpha_source_high);
            scale_p = pow(current, beta_p_high);
            scale_q = pow(current, beta_q_high);
            scale_r = pow(current, beta_r_high);
        end

        // conductances at P and Q
        gp = (gmb1 + gds1 + gsink) * scale_gm;
        gq = gds2 * scale_gm + gsource * scale_source;

        // capacitor bank by range
        cpq = cpq_low + high * (cpq_high - cpq_low);
        cp = (cp_low + high * (cp_high - cp_low)) * scale_p;
        cq = (cq_low + high * (cq_high - cq_low)) * scale_q;

        // deviations from the operating point
        vp = V(iin, vss) - vp0;
        vq = V(q, vss) - vq0;
        vr = V(r, vss) - vr0;
        vo = V(iout, vss) - vout0;

        // node P: M1 follower, body and sink, Cp
        I(iin, vss) <+ gm1 * scale_gm * (vp - vq) + gp * vp;
        I(iin, vss) <+ cp * ddt(V(iin, vss));

        // node Q: M2, source at Q, Cq
        I(q, vss) <+ gm2 * scale_gm * vp + gq * vq;
        I(q, vss) <+ cq * ddt(V(q, vss));

        // integrating capacitor C' between Q and P
        // C dV/dt moves no charge when RANGE switches the section, so the transient after a RANGE edge is
        // left to the transistors (range_edge bench).
        I(q, iin) <+ cpq * ddt(V(q, iin));

        // node R: M3 into the mirror's input, Cr
        I(r, vss) <+ gm3 * scale_gm * (vr - vq) + (gmb3 + gds3 + gmirror) * scale_gm * vr;
        I(r, vss) <+ cr * scale_r * ddt(V(r, vss));
        I(q, r) <+ cqr * scale_r * ddt(V(q, r));

        // output: the mirror's copy of its input current, against the standing source
        I(iout, vss) <+ mirror * gmirror * scale_gm * vr + gout * scale_gm * vo - iout_dc;
        I(iout, vss) <+ ddt(cout * V(iout, vss));

        // reference pin, a diode-connected input that sinks its current in both modes
        I(iref, vss) <+ iref0 + gref * (V(iref, vss) - vref0);
    end
endmodule
