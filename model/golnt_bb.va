// golnt equivalent-baseband model: a baseband tone at f stands for an RF tone f above the LO.
`include "disciplines.vams"
`include "constants.vams"

module golnt_bb(rf, bb_p, bb_n);
    inout rf, bb_p, bb_n;
    electrical rf, bb_p, bb_n;
    electrical tia_cg, tia_cs;

    // LNTA
    parameter real rb = 300 from (0:inf);            // input node resistance besides the CG current
    parameter real gm_cg = 10e-3;                    // CG current per volt at rf_in
    parameter real gm3_cg = 0;
    parameter real k_cg = 1;                         // CG transconductance at the LO over its DC value
    parameter real alpha = 0.9;                      // CS gate swing over rf_in swing at the LO
    parameter real gm_cs = 20e-3;
    parameter real gm3_cs = 0;

    // LNTA OUTPUTS AND MIXER INPUTS
    parameter real ro_cg = 1e3 from (0:inf);
    parameter real rmix_cg = 100 from [0:inf);
    parameter real ro_cs = 150 from (0:inf);
    parameter real rmix_cs = 60 from [0:inf);
    parameter real rsc_cg = 2e3 from (0:inf);        // switch node capacitance, switched once a LO period
    parameter real rtia_cg = 100 from [0:inf);       // on switch and TIA input at the IF
    parameter real rsc_cs = 500 from (0:inf);
    parameter real rtia_cs = 40 from [0:inf);

    // TIAS
    parameter real rt_cg = 5e3;                      // differential output over differential input current
    parameter real fp_cg = 100e6 from (0:inf);
    parameter real rt_cs = 2e3;
    parameter real fp_cs = 100e6 from (0:inf);

    // TIA OUTPUT STAGES
    parameter real vsw_cg = 0.3 from (0:inf);        // half the differential swing limit
    parameter real k2_cg = 0;                        // common-mode term of each output at the IF, per volt
    parameter real k3_cg = 0;                        // cubic term at the IF, per square volt
    parameter real vsw_cs = 0.3 from (0:inf);
    parameter real k2_cs = 0;
    parameter real k3_cs = 0;

    // SUMMING NETWORK
    parameter real rsum_cg = 2e3 from (0:inf);       // each side
    parameter real rsum_cs = 2e3 from (0:inf);

    real v, v_gate, i_cg, i_cs, i_cg_bb, i_cs_bb;
    real x_cg, x_cs, y_cg, y_cs, cg_p, cg_n, cs_p, cs_n;

    analog function real turn;                       // largest input of a rising cubic stage
        input k3;
        real k3;
        turn = k3 < 0 ? sqrt(-1 / (3 * k3)) : 1e30;
    endfunction

    analog begin
        // INPUT NODE
        v = V(rf);
        i_cg = gm_cg * v + gm3_cg * v * v * v;
        I(rf) <+ v / rb + i_cg;

        // CS STAGE
        v_gate = alpha * v;
        i_cs = gm_cs * v_gate + gm3_cs * v_gate * v_gate * v_gate;

        // OUTPUT DIVIDERS AND CONVERSION
        i_cg_bb = 2 / `M_PI * k_cg * i_cg * ro_cg / (ro_cg + rmix_cg) * rsc_cg / (rsc_cg + rtia_cg);
        i_cs_bb = 2 / `M_PI * i_cs * ro_cs / (ro_cs + rmix_cs) * rsc_cs / (rsc_cs + rtia_cs);

        // TRANSIMPEDANCES
        // Each internal node holds one TIA's linear differential output, with a 1 S scale.
        I(tia_cg) <+ V(tia_cg) - rt_cg * i_cg_bb;
        I(tia_cg) <+ ddt(V(tia_cg)) / (2 * `M_PI * fp_cg);
        I(tia_cs) <+ V(tia_cs) - rt_cs * i_cs_bb;
        I(tia_cs) <+ ddt(V(tia_cs)) / (2 * `M_PI * fp_cs);

        // OUTPUT STAGES
        // A compressive cubic folds back past its turning point, so x is held
        // there. Below the clip the stage is the fitted polynomial exactly.
        x_cg = V(tia_cg) / 2;
        x_cg = min(max(x_cg, -turn(k3_cg)), turn(k3_cg));
        y_cg = min(max(x_cg + k3_cg * x_cg * x_cg * x_cg, -vsw_cg), vsw_cg);
        cg_p = y_cg + k2_cg * x_cg * x_cg;
        cg_n = -y_cg + k2_cg * x_cg * x_cg;
        x_cs = V(tia_cs) / 2;
        x_cs = min(max(x_cs, -turn(k3_cs)), turn(k3_cs));
        y_cs = min(max(x_cs + k3_cs * x_cs * x_cs * x_cs, -vsw_cs), vsw_cs);
        cs_p = y_cs + k2_cs * x_cs * x_cs;
        cs_n = -y_cs + k2_cs * x_cs * x_cs;

        // SUMMING, CS PATH CROSSED
        I(bb_p) <+ (V(bb_p) - cg_p) / rsum_cg + (V(bb_p) - cs_n) / rsum_cs;
        I(bb_n) <+ (V(bb_n) - cg_n) / rsum_cg + (V(bb_n) - cs_p) / rsum_cs;
    end
endmodule
