`include "disciplines.vams"
`include "constants.vams"

module xo16m(VDD, VSS, XI, XO, EN, SLICER_ON, CLK, AMP_OK);
    inout VDD, VSS, XI, XO, EN, SLICER_ON, CLK, AMP_OK;
    electrical VDD, VSS, XI, XO, EN, SLICER_ON, CLK, AMP_OK;
    electrical slicer_in, slicer_ac, slicer_lp, bias, envelope, detected;

    // core, EKV law with the source at VSS
    parameter real core_is = 100e-6 from (0:inf);
    parameter real core_vt = 0.4;
    parameter real core_n = 1.3 from [1:inf);
    parameter real core_lambda = 0.0 from [0:inf);
    parameter real core_theta = 0.0 from [0:inf);
    parameter real core_cgs = 0.3e-12 from [0:inf);
    parameter real core_cgd = 0.05e-12 from [0:inf);
    parameter real core_cdb = 0.1e-12 from [0:inf);
    parameter real core_rb = 160e3 from (0:inf);

    // current source, VDD to XO
    parameter real source_i = 250e-6 from (0:inf);
    parameter real source_vsd = 1.1 from (0:inf);
    parameter real source_g = 0.0 from [0:inf);
    parameter real source_knee = 0.15 from (0:inf);
    parameter real source_c = 0.1e-12 from [0:inf);

    // load capacitors
    parameter real load_xi = 18e-12 from [0:inf);
    parameter real load_xo = 18e-12 from [0:inf);

    // slicer input, a series r and c from XI to VSS
    parameter real slicer_r = 1e3 from [0:inf);
    parameter real slicer_c = 50e-15 from [0:inf);

    // slicer transfer, inverting, around the trip point that its coupling centres on XI's mean:
    // a small-signal gain with one pole, then the rails
    parameter real slicer_gain = 100 from (0:inf);
    parameter real slicer_coupling = 1e-6 from (0:inf);
    parameter real slicer_delay = 1e-9 from (0:inf);
    parameter real clk_r = 1e3 from (0:inf);

    // reference, regulation amplifier and slicer
    parameter real quiescent_i = 60e-6 from [0:inf);

    // enable: the bias follows EN with one time constant, and the source and the
    // quiescent current scale with it
    parameter real bias_tau = 2e-6 from (0:inf);
    parameter real logic_threshold = 0.5 from (0:1);

    // detector: a peak envelope of XI about its mean, rising fast and decaying with
    // its hold time constant, against thresholds with hysteresis
    parameter real detect_rise = 0.3 from (0:inf);
    parameter real detect_fall = 0.25 from (0:inf);
    parameter real detect_attack = 10e-9 from (0:inf);
    parameter real detect_decay = 4e-6 from (0:inf);
    parameter real detect_response = 50e-9 from (0:inf);
    parameter real detect_r = 1e3 from (0:inf);

    // internal integrator scale
    localparam real unit_c = 1e-12;

    real ut, vg, vd, vp, overdrive, forward, reverse, id;
    real vsd, isource, half, target, enabled, powered, level, ahead;

    analog function real softplus;
        input x;
        real x;
        begin
            if (x > 40.0)
                softplus = x;
            else
                softplus = ln(1.0 + exp(x));
        end
    endfunction

    analog begin
        ut = $vt;
        half = V(VDD, VSS) / 2.0;

        // enable and bias
        enabled = 0.5 * (1.0 + tanh((V(EN, VSS) - logic_threshold * V(VDD, VSS)) / 0.02));
        powered = 0.5 * (1.0 + tanh((V(SLICER_ON, VSS) - logic_threshold * V(VDD, VSS)) / 0.02));
        I(bias, VSS) <+ ddt(unit_c * V(bias, VSS)) + unit_c * (V(bias, VSS) - enabled) / bias_tau;

        // core: id = Is (F(vp) - F(vp - vd)) (1 + lambda |vd|) / (1 + theta 2 Ut sqrt(F(vp))),
        // F(v) = ln^2(1 + exp(v / 2 Ut)); 2 Ut sqrt(F(vp)) is the overdrive vp in strong inversion
        vg = V(XI, VSS);
        vd = V(XO, VSS);
        vp = (vg - core_vt) / core_n;
        forward = softplus(vp / (2.0 * ut));
        overdrive = 2.0 * ut * forward;
        forward = forward * forward;
        reverse = softplus((vp - vd) / (2.0 * ut));
        reverse = reverse * reverse;
        id = core_is * (forward - reverse) * (1.0 + core_lambda * sqrt(vd * vd + 1e-4)) / (1.0 + core_theta * overdrive);
        I(XO, VSS) <+ id;
        I(XI, XO) <+ V(XI, XO) / core_rb;
        I(XI, VSS) <+ ddt((core_cgs + load_xi) * V(XI, VSS));
        I(XI, XO) <+ ddt(core_cgd * V(XI, XO));
        I(XO, VSS) <+ ddt((core_cdb + load_xo) * V(XO, VSS));

        // source: saturating as its cascode's vsd falls toward the knee, slope g beyond it
        vsd = V(VDD, XO);
        isource = V(bias, VSS) * (source_i + source_g * (vsd - source_vsd)) * tanh(vsd / source_knee) / tanh(source_vsd / source_knee);
        I(VDD, XO) <+ isource;
        I(VDD, XO) <+ ddt(source_c * V(VDD, XO));

        I(VDD, VSS) <+ V(bias, VSS) * quiescent_i;

        // slicer load on XI
        I(XI, slicer_in) <+ V(XI, slicer_in) / max(slicer_r, 1e-3);
        I(slicer_in, VSS) <+ ddt(slicer_c * V(slicer_in, VSS));

        // slicer_ac follows XI less its mean, through a high-pass of the coupling's time constant
        I(slicer_ac, VSS) <+ ddt(unit_c * (V(slicer_ac, VSS) - V(XI, VSS))) + V(slicer_ac, VSS) * unit_c / slicer_coupling;

        // the inverting chain's pole, its gain into the rails, and the output buffer
        I(slicer_lp, VSS) <+ (V(slicer_lp, VSS) - V(slicer_ac, VSS)) * unit_c / slicer_delay + ddt(unit_c * V(slicer_lp, VSS));
        target = powered * half * (1.0 - tanh(slicer_gain * V(slicer_lp, VSS) / max(half, 0.1)));
        I(CLK, VSS) <+ (V(CLK, VSS) - target) / clk_r;

        // detector: the envelope charges toward the peaks of slicer_ac and leaks away
        ahead = V(slicer_ac, VSS) - V(envelope, VSS);
        I(envelope, VSS) <+ ddt(unit_c * V(envelope, VSS)) + unit_c * V(envelope, VSS) / detect_decay
            - unit_c * 0.002 * softplus(ahead / 0.002) / detect_attack;

        // comparator with hysteresis, in units of its own state (0 low, 1 high)
        level = detect_fall + (detect_rise - detect_fall) * (1.0 - V(detected, VSS));
        I(detected, VSS) <+ ddt(unit_c * V(detected, VSS))
            + unit_c * (V(detected, VSS) - V(bias, VSS) * 0.5 * (1.0 + tanh((V(envelope, VSS) - level) / 0.002))) / detect_response;
        I(AMP_OK, VSS) <+ (V(AMP_OK, VSS) - enabled * V(VDD, VSS) * V(detected, VSS)) / detect_r;
    end
endmodule
