`include "constants.vams"
`include "disciplines.vams"

module weyreg(VIN, VSS, VOUT, VREF, EN, MODE);
    inout VIN, VSS, VOUT, VREF, EN, MODE;
    electrical VIN, VSS, VOUT, VREF, EN, MODE;
    electrical vg, fb, x_fixed, x_switched, mirror;

    // amplifier tail: a fixed part and a share of the pass current, taken from the replica
    parameter real tail_eco = 0.11u from (0:inf);
    parameter real tail_full = 0.61u from (0:inf);
    parameter real copy_eco = 0.0105 from [0:1);
    parameter real copy_full = 0.0035 from [0:1);

    // input pair from weak to strong inversion, and what follows the tail, given at a 1 uA tail
    parameter real pair_slope = 1.4 from (0:inf);
    parameter real pair_ispec = 10u from (0:inf);
    parameter real go_eco = 0.1u from (0:inf);
    parameter real go_full = 0.1u from (0:inf);
    parameter real go_power_eco = 0.5 from [-1:2];
    parameter real go_power_full = 0.5 from [-1:2];
    parameter real pole_eco = 3M from (0:inf);
    parameter real pole_full = 4M from (0:inf);
    parameter real pole_power_eco = 0.5 from [-1:2];
    parameter real pole_power_full = 0.5 from [-1:2];

    // error amplifier, eco and full
    parameter real track_eco = 1 from [0:2];
    parameter real track_full = 1 from [0:2];
    parameter real track_slope_eco = 0;
    parameter real track_slope_full = 0;
    parameter real vg_eco = -0.9;
    parameter real vg_full = -0.9;
    parameter real offset_eco = 0;
    parameter real offset_full = 0;
    parameter real cvg_vin = 1p from [0:inf);
    parameter real cvg_vss = 0.1p from [0:inf);
    parameter real iq_eco = 2u from [0:inf);
    parameter real iq_full = 2u from [0:inf);
    parameter real iq_copy_eco = 0.017 from [0:1);
    parameter real iq_copy_full = 0.0097 from [0:1);

    // fast boost on VG: a pull-down while FB sits below VREF by vboost, a pull-up while above by vboost_up
    parameter real iboost = 0 from [0:inf);
    parameter real vboost = 0.03;
    parameter real iboost_up = 0 from [0:inf);
    parameter real vboost_up = 0.03;
    parameter real sboost = 0.005 from (0:inf);

    // pass device
    parameter real beta = 0.05 from (0:inf);
    parameter real vth = 0.7;
    parameter real slope = 1.4 from (0:inf);
    parameter real lambda = 0.2 from [0:inf);
    parameter real knee = 1 from (0:inf);
    parameter real dibl = 0 from [0:inf);
    parameter real cgs_weak = 0.5p from [0:inf);
    parameter real cgs_strong = 1.5p from [0:inf);
    parameter real cgd = 0.05p from [0:inf);
    parameter real cdg_weak = 0.3p;
    parameter real cdg_strong = 2.5p;

    // compensation: Rz times the pass device's gm, as the replica and the tracking diode set it
    parameter real cc_fixed = 11.9p from [0:inf);
    parameter real cc_switched = 11.9p from [0:inf);
    parameter real rz_gm_weak = 15 from (0:inf);
    parameter real rz_gm_strong = 50 from (0:inf);
    parameter real g_plate = 1u from [0:inf);

    // divider and output
    parameter real r_upper = 300k from (0:inf);
    parameter real r_lower = 300k from (0:inf);
    parameter real c_forward = 11p from [0:inf);
    parameter real c_fb = 0.5p from [0:inf);
    parameter real c_out = 200p from [0:inf);
    parameter real g_out = 0 from [0:inf);

    real on, full, go, gm, copied, tail, relative, pole, track, vg_zero, offset;
    real swing, share, overdrive, inversion, strong, sigmoid, saturation, vdsat, current, gm_pass, rz_conductance;

    analog begin
        // control pins, referred to VIN
        on = 0.5 * (1 + tanh((V(EN, VSS) - 0.5 * V(VIN, VSS)) / 0.05));
        full = 0.5 * (1 + tanh((V(MODE, VSS) - 0.5 * V(VIN, VSS)) / 0.05));

        // pass device, one smooth law from weak to strong inversion
        swing = 2 * slope * $vt;
        overdrive = (V(VIN, vg) - vth + dibl * V(VIN, VOUT)) / swing;
        share = ln(1 + limexp(overdrive));
        inversion = share * share;
        sigmoid = 1 / (1 + limexp(-overdrive));
        vdsat = knee * 2 * $vt * (share + 2);
        saturation = tanh(V(VIN, VOUT) / vdsat);
        current = beta * swing * swing * inversion * (1 + lambda * V(VIN, VOUT)) * saturation;
        gm_pass = 2 * beta * swing * share * sigmoid * (1 + lambda * abs(V(VIN, VOUT))) + 1n;
        strong = inversion / (1 + inversion);
        I(VIN, VOUT) <+ current;
        I(vg, VIN) <+ (cgs_weak + (cgs_strong - cgs_weak) * strong) * ddt(V(vg, VIN));
        I(vg, VOUT) <+ ddt(cgd * V(vg, VOUT));

        // drain charge follows the gate: the channel's transcapacitance, far larger than the
        // gate's own share of it and not reciprocal
        I(VIN, VOUT) <+ (cdg_weak + (cdg_strong - cdg_weak) * strong) * ddt(V(vg, VIN));

        // tail that follows the pass current, and the amplifier terms that follow the tail
        // clip the copy at zero: a reverse pass current, VOUT above VIN, would drive the tail below zero
        copied = max(current, 0);
        tail = tail_eco + copy_eco * copied + full * (tail_full - tail_eco + (copy_full - copy_eco) * copied);
        relative = tail / 1u;
        gm = tail / (pair_slope * $vt * (1 + sqrt(1 + 2 * tail / pair_ispec)));
        go = (1 - full) * go_eco * pow(relative, go_power_eco)
            + full * go_full * pow(relative, go_power_full);
        pole = (1 - full) * pole_eco * pow(relative, pole_power_eco)
            + full * pole_full * pow(relative, pole_power_full);
        track = (1 - full) * (track_eco + track_slope_eco * ln(relative))
            + full * (track_full + track_slope_full * ln(relative));
        vg_zero = vg_eco + full * (vg_full - vg_eco);
        offset = offset_eco + full * (offset_full - offset_eco);

        // amplifier: tanh-limited transconductance behind the mirror pole, held in volts at 1 V per 10 uA
        // the mirror node's capacitance is fixed and its conductance scales with the pole: a capacitance
        // that followed the tail stalled the first transient steps (timestep too small)
        I(mirror, VSS) <+ (V(mirror, VSS) - 1e5 * on * tail * tanh(gm * (V(fb, VSS) - V(VREF, VSS) - offset) / tail))
            * pole / 1M;
        I(mirror, VSS) <+ ddt(V(mirror, VSS)) / (2 * `M_PI * 1M);
        I(vg, VSS) <+ -1e-5 * V(mirror, VSS);
        I(vg, VSS) <+ go * (V(vg, VSS) - track * V(VIN, VSS) - vg_zero);
        I(vg, VSS) <+ on * iboost * 0.5 * (1 + tanh((V(VREF, VSS) - V(fb, VSS) - vboost) / sboost));
        I(vg, VSS) <+ -on * iboost_up * 0.5 * (1 + tanh((V(fb, VSS) - V(VREF, VSS) - vboost_up) / sboost));
        I(vg, VIN) <+ ddt(cvg_vin * V(vg, VIN));
        I(vg, VSS) <+ ddt(cvg_vss * V(vg, VSS));

        // EN low holds VG at VIN
        I(vg, VIN) <+ (1 - on) * 1m * V(vg, VIN);
        I(VIN, VSS) <+ on * (iq_eco + iq_copy_eco * copied
            + full * (iq_full - iq_eco + (iq_copy_full - iq_copy_eco) * copied));

        // miller capacitors and nulling resistors
        rz_conductance = gm_pass / (rz_gm_weak + (rz_gm_strong - rz_gm_weak) * strong);
        I(vg, x_fixed) <+ ddt(cc_fixed * V(vg, x_fixed));
        I(x_fixed, VOUT) <+ rz_conductance * V(x_fixed, VOUT);
        I(vg, x_switched) <+ ddt(cc_switched * V(vg, x_switched));
        I(x_switched, VOUT) <+ ((1 - full) * rz_conductance + full * g_plate) * V(x_switched, VOUT);

        // divider, feed-forward capacitor and output
        I(VOUT, fb) <+ V(VOUT, fb) / r_upper + ddt(c_forward * V(VOUT, fb));
        I(fb, VSS) <+ V(fb, VSS) / r_lower + ddt(c_fb * V(fb, VSS));
        I(VOUT, VSS) <+ ddt(c_out * V(VOUT, VSS)) + g_out * V(VOUT, VSS);
    end
endmodule
