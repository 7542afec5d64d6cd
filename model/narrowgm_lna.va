`include "constants.vams"
`include "disciplines.vams"

module narrowgm_lna(rfin, rfout, vdd, vss, iref, code0, code1, code2, code3, code4, code5, dt, sense);
    inout rfin, rfout;
    inout vdd, vss;
    input iref;
    input code0, code1, code2, code3, code4, code5;
    input dt;
    output sense;
    electrical rfin, rfout, vdd, vss, iref, code0, code1, code2, code3, code4, code5, dt, sense;
    electrical nin, gate, inner, src, d1, drn;
    branch (nin, gate) lg_path;
    branch (src, vss) ls_path;
    branch (drn, vss) ld_path;

    // temperature at which the parameters hold
    parameter real tref = 27.0 from [-273.15:inf);

    // reference input and dac
    parameter real r_iref = 10e3 from (0:inf);
    parameter real dac_base = 8.0 from [0:inf);
    parameter real dac_unit = 0.25 from (0:inf);

    // m1 against the dac mirror mb
    parameter real mirror_ratio = 26.67 from (0:inf);
    parameter real vth = 0.426;
    parameter real vth_tc = -0.44e-3;
    parameter real body_shift = 0.063;

    // square law to velocity saturation, I = beta/2 veff^2 / (1 + theta veff), with
    // veff = 2 n Ut ln(1 + exp(vov / (2 n Ut))) into weak inversion
    parameter real beta = 0.527 from (0:inf);
    parameter real theta = 0.0 from [0:inf);
    parameter real slope = 1.51 from [1:inf);
    parameter real mobility_exponent = 0.017;

    // elements that follow the bias are lines in the overdrive about vov_ref
    parameter real vov_ref = 0.102;
    parameter real lambda = 0.77 from [0:inf);
    parameter real lambda_slope = -2.7;
    parameter real gm_ratio = 0.953 from (0:inf);
    parameter real gm_ratio_slope = 0.064;
    parameter real gmb_ratio = 0.166 from [0:inf);
    parameter real gmb_ratio_slope = 0.093;
    parameter real cascode_ratio = 1.33 from (0:inf);
    parameter real cascode_ratio_slope = 1.9;
    parameter real gamma = 0.8 from [0:inf);
    parameter real gamma_slope = 0.07;

    // weak nonlinearity of m1 against its small-signal gm, quadratic in the overdrive
    parameter real h2 = 4.3;
    parameter real h2_slope = -16.0;
    parameter real h2_curve = 3.4;
    parameter real h3 = 7.6;
    parameter real h3_slope = -77.0;
    parameter real h3_curve = -180.0;

    // sensor: replicas W1/2.5 with gates a step apart, icmp against istep
    parameter real replica_ratio = 2.5 from (0:inf);
    parameter real rstep = 2.5e3 from (0:inf);
    parameter real istep_ratio = 1.32 from (0:inf);
    parameter real icmp_ratio = 66.0 from (0:inf);
    parameter real r_sense = 43.0 from (0:inf);
    parameter real rppd_tc = 170e-6;
    parameter real sense_tc = 1.0e-3;

    // input match
    parameter real cdc = 9.6e-12 from (0:inf);
    parameter real cnin = 20e-15 from [0:inf);
    parameter real lg = 16.5e-9 from (0:inf);
    parameter real rlg = 15.55 from [0:inf);
    parameter real rbias = 10e3 from (0:inf);
    parameter real cgate = 21e-15 from [0:inf);
    parameter real ls = 0.7e-9 from (0:inf);
    parameter real rls = 0.66 from [0:inf);
    parameter real csrc = 20e-15 from [0:inf);

    // m1 and the cascode
    parameter real rg = 1.8 from [0:inf);
    parameter real rg_slope = 1.0;
    parameter real cgx = 13e-15 from [0:inf);
    parameter real cgx_slope = -23e-15;
    parameter real cgs = 300e-15 from [0:inf);
    parameter real cgs_slope = 0.76e-12;
    parameter real cgd = 195e-15 from [0:inf);
    parameter real cgd_slope = -0.15e-12;
    parameter real cgb = 19e-15 from [0:inf);
    parameter real cgb_slope = 0.13e-12;
    parameter real csb = 127e-15 from [0:inf);
    parameter real csb_slope = -0.13e-12;
    parameter real cd1 = 487e-15 from [0:inf);
    parameter real cd1_slope = 1.5e-12;
    parameter real cdd = 310e-15 from [0:inf);
    parameter real cdd_slope = -19e-15;
    parameter real gout = 173e-6 from [0:inf);
    parameter real gout_slope = 1.2e-3;

    // drain tank and tap
    parameter real ld = 4.4e-9 from (0:inf);
    parameter real rld = 4.15 from [0:inf);
    parameter real rl = 195.0 from (0:inf);
    parameter real cdrain = 30e-15 from [0:inf);
    parameter real c1 = 3.7e-12 from (0:inf);
    parameter real c2 = 3.0e-12 from (0:inf);

    (* desc = "dac code", units = "" *) real code;
    (* desc = "m1 drain current", units = "A" *) real i1;
    (* desc = "m1 overdrive", units = "V" *) real vov;
    (* desc = "m1 transconductance", units = "S" *) real gm;
    (* desc = "replica current difference less icmp", units = "A" *) real isense;

    real temp, tratio, dtemp, knee, iref_in, idac, beta_t, vth_t, veff, vgs, vds_gap, shift;
    real lambda_b, gmr, gmb, gmc, vstep, ia, ib, rl_t, rbias_t, vin, vbs, gm2, gm3, kt4;
    integer n;

    // effective overdrive for a current, floored so that the square root keeps a finite slope
    analog function real effective;
        input current, k, t;
        real current, k, t, c;
        begin
            c = max(current, 1e-9);
            effective = (c * t + sqrt(c * c * t * t + 2.0 * k * c)) / k;
        end
    endfunction

    analog function real law;
        input v, k, t, knee;
        real v, k, t, knee, ve;
        begin
            if (v > 40.0 * knee)
                ve = v;
            else
                ve = knee * ln(1.0 + exp(v / knee));
            law = 0.5 * k * ve * ve / (1.0 + t * ve);
        end
    endfunction

    analog begin
        temp = $temperature + V(dt, vss);
        dtemp = temp - (tref + `P_CELSIUS0);
        tratio = temp / (tref + `P_CELSIUS0);
        knee = 2.0 * slope * `P_K * temp / `P_Q;
        kt4 = 4.0 * `P_K * temp;

        // bias chain
        I(iref, vss) <+ V(iref, vss) / r_iref;
        iref_in = max(V(iref, vss) / r_iref, 0.0);
        code = (V(code0, vss) + 2.0 * V(code1, vss) + 4.0 * V(code2, vss) + 8.0 * V(code3, vss)
                + 16.0 * V(code4, vss) + 32.0 * V(code5, vss)) / max(V(vdd, vss), 1e-3);
        idac = (dac_base + code) * dac_unit * iref_in;

        // m1 against mb: its drain sits a cascode gate-source drop (with body effect) below vdd
        beta_t = beta * pow(tratio, -mobility_exponent);
        vth_t = vth + vth_tc * dtemp;
        i1 = mirror_ratio * idac;
        for (n = 0; n < 5; n = n + 1) begin
            veff = effective(i1, beta_t, theta);
            vov = knee * ln(max(exp(veff / knee) - 1.0, 1e-30));
            vgs = vth_t + vov;
            vds_gap = V(vdd, vss) - 2.0 * vgs - body_shift;
            lambda_b = max(lambda + lambda_slope * (vov - vov_ref), 0.0);
            i1 = mirror_ratio * idac * max(1.0 + lambda_b * vds_gap, 0.1);
        end
        veff = effective(i1, beta_t, theta);
        vov = knee * ln(max(exp(veff / knee) - 1.0, 1e-30));
        gm = beta_t * veff * (1.0 + 0.5 * theta * veff) / ((1.0 + theta * veff) * (1.0 + theta * veff))
             * (1.0 - exp(-veff / knee));
        shift = vov - vov_ref;
        gmr = max(gm_ratio + gm_ratio_slope * shift, 0.0) * gm;
        gmb = max(gmb_ratio + gmb_ratio_slope * shift, 0.0) * gm;
        gmc = max(cascode_ratio + cascode_ratio_slope * shift, 0.1) * gm;
        gm2 = (h2 + h2_slope * shift + h2_curve * shift * shift) * gmr;
        gm3 = (h3 + h3_slope * shift + h3_curve * shift * shift) * gmr;
        I(vdd, vss) <+ i1 + idac + iref_in;

        // sensor difference at the comparator, positive when gm is above target
        vstep = istep_ratio * iref_in * rstep * (1.0 + rppd_tc * dtemp);
        ia = law(vov - 0.5 * vstep, beta_t, theta, knee) / replica_ratio;
        ib = law(vov + 0.5 * vstep, beta_t, theta, knee) / replica_ratio;
        isense = ib - ia - icmp_ratio * iref_in;
        V(sense, vss) <+ r_sense * (1.0 + sense_tc * dtemp) * isense;

        // input match, with the gate biased through rbias from the decoupled vbias
        rbias_t = rbias * (1.0 + rppd_tc * dtemp);
        I(rfin, nin) <+ cdc * ddt(V(rfin, nin));
        I(nin, vss) <+ cnin * ddt(V(nin, vss));
        V(lg_path) <+ rlg * I(lg_path) + lg * ddt(I(lg_path));
        V(lg_path) <+ white_noise(kt4 * rlg, "lg");
        I(gate, vss) <+ V(gate, vss) / rbias_t;
        I(gate, vss) <+ white_noise(kt4 / rbias_t, "rbias");
        I(gate, vss) <+ cgate * ddt(V(gate, vss));
        V(ls_path) <+ rls * I(ls_path) + ls * ddt(I(ls_path));
        V(ls_path) <+ white_noise(kt4 * rls, "ls");
        I(src, vss) <+ (csrc + max(csb + csb_slope * shift, 0.0)) * ddt(V(src, vss));

        // m1 behind its gate resistance, and the cascode, whose source d1 is the m1 drain. rg is the
        // fitted input loss of the channel and carries no noise of its own, because gamma, read at
        // the drain, already holds it.
        I(gate, inner) <+ V(gate, inner) / max(rg + rg_slope * shift, 1e-3);
        I(gate, drn) <+ max(cgx + cgx_slope * shift, 0.0) * ddt(V(gate, drn));
        vin = V(inner, src);
        vbs = -V(src, vss);
        I(inner, src) <+ max(cgs + cgs_slope * shift, 0.0) * ddt(vin);
        I(inner, d1) <+ max(cgd + cgd_slope * shift, 0.0) * ddt(V(inner, d1));
        I(inner, vss) <+ max(cgb + cgb_slope * shift, 0.0) * ddt(V(inner, vss));
        I(d1, vss) <+ max(cd1 + cd1_slope * shift, 0.0) * ddt(V(d1, vss));
        I(d1, src) <+ gmr * vin + gm2 * vin * vin + gm3 * vin * vin * vin + gmb * vbs;
        I(d1, src) <+ white_noise(kt4 * max(gamma + gamma_slope * shift, 0.0) * gmr, "channel");

        // A floor on the cascode transconductance keeps d1 defined while the bias is still zero in
        // the first operating point iterations.
        I(drn, d1) <+ -max(gmc, 1e-6) * V(d1, vss);

        // drain tank, returned to vss because vdd is an ac ground
        rl_t = rl * (1.0 + rppd_tc * dtemp);
        V(ld_path) <+ rld * I(ld_path) + ld * ddt(I(ld_path));
        V(ld_path) <+ white_noise(kt4 * rld, "ld");
        I(drn, vss) <+ V(drn, vss) * (1.0 / rl_t + max(gout + gout_slope * shift, 0.0));
        I(drn, vss) <+ white_noise(kt4 / rl_t, "rl");
        I(drn, vss) <+ (cdrain + max(cdd + cdd_slope * shift, 0.0)) * ddt(V(drn, vss));

        // capacitive tap
        I(drn, rfout) <+ c1 * ddt(V(drn, rfout));
        I(rfout, vss) <+ c2 * ddt(V(rfout, vss));
    end
endmodule
