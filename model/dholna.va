// dholna: behavioural model of the balun LNA in both modes, fitted from its transistor runs

`include "constants.vams"
`include "disciplines.vams"

module dholna(rfin, outp, outn, lp1, lp2, en, lg, vdd, vss);
    inout rfin, outp, outn, lp1, lp2, en, lg, vdd, vss;
    electrical rfin, outp, outn, lp1, lp2, en, lg, vdd, vss;
    electrical xp, xn, state;

    // input port
    parameter real vin0 = 0.0;                  // rfin at the operating point (V)
    parameter real gx = 0.0;                    // input conductance beside the CG current (S)
    parameter real cin = 0.0 from [0:inf);      // input capacitance (F)

    // common-gate path to outp, high gain
    parameter real idrain_p = 2e-3 from [0:inf);
    parameter real gm_p = 20e-3 from [0:inf);
    parameter real tau_p = 0.0 from [0:inf);
    parameter real c2_p = 0.0;                  // square term (1/V)
    parameter real q2_p = 0.0;                  // square-law charge (C/V^2)
    parameter real c3_p = 0.0;                  // cubic term (1/V^2)
    parameter real rload_p = 300.0 from (0:inf);
    parameter real cout_p = 0.0 from [0:inf);

    // common-source path to outn, high gain
    parameter real idrain_n = 4e-3 from [0:inf);
    parameter real gm_n = 40e-3 from [0:inf);
    parameter real tau_n = 0.0 from [0:inf);
    parameter real c2_n = 0.0;
    parameter real q2_n = 0.0;
    parameter real c3_n = 0.0;
    parameter real rload_n = 150.0 from (0:inf);
    parameter real cout_n = 0.0 from [0:inf);

    // low gain: the share of each path's current that reaches its load, and the
    // pole, output capacitance and cubic term seen there; the square terms are the
    // input devices' own and hold in both modes
    parameter real share_p = 1.0 from [0:1];
    parameter real tau_p_lg = 0.0 from [0:inf);
    parameter real cout_p_lg = 0.0 from [0:inf);
    parameter real c3_p_lg = 0.0;
    parameter real share_n = 1.0 from [0:1];
    parameter real tau_n_lg = 0.0 from [0:inf);
    parameter real cout_n_lg = 0.0 from [0:inf);
    parameter real c3_n_lg = 0.0;

    // output swing: each cascode leaves saturation as its output falls towards vfloor
    parameter real vout0_p = 1.0;               // outp at the operating point (V)
    parameter real vfloor_p = -1e3;
    parameter real vknee_p = 0.1 from (0:inf);
    parameter real vout0_n = 1.0;
    parameter real vfloor_n = -1e3;
    parameter real vknee_n = 0.1 from (0:inf);

    // bias and power-down
    parameter real ibias = 1e-3 from [0:inf);       // bias supply current, enabled (A)
    parameter real isleep = 0.0 from [0:inf);       // supply current with en low (A)
    parameter real tau_bias = 0.1e-6 from (0:inf);  // en to both drain currents (s)
    parameter real en_width = 0.02 from (0:inf);    // width of the en and lg thresholds (V)

    real enable, low, vin, tau, u, cout, share, icg, ics, branch_p, branch_n, swing_p, swing_n;

    analog function real limited;
        // the input as the cubic term bends it; a compressive cubic is a tanh, whose
        // series has the same cubic term, so that the curve saturates instead of
        // folding back at large inputs
        input x, c3;
        real x, c3, vsat;
        begin
            if (c3 < 0) begin
                vsat = 1 / sqrt(-3 * c3);
                limited = vsat * tanh(x / vsat);
            end else
                limited = x + c3 * x * x * x;
        end
    endfunction

    analog function real saturation;
        // share of a cascode's current that it still carries at output v, one at vout0
        input v, vout0, vfloor, vknee;
        real v, vout0, vfloor, vknee;
        begin
            saturation = (1 + exp(min((vfloor - vout0) / vknee, 80)))
                         / (1 + exp(min((vfloor - v) / vknee, 80)));
        end
    endfunction

    analog begin
        // en as a first-order state, thresholds at half the supply
        enable = 0.5 * (1 + tanh((V(en, vss) - 0.5 * V(vdd, vss)) / en_width));
        low = 0.5 * (1 + tanh((V(lg, vss) - 0.5 * V(vdd, vss)) / en_width));
        I(state) <+ V(state) - enable;
        I(state) <+ ddt(tau_bias * V(state));

        // common-gate path
        vin = V(rfin, vss) - vin0;
        tau = tau_p + low * (tau_p_lg - tau_p);
        I(xp) <+ V(xp) - vin;
        I(xp) <+ tau * ddt(V(xp));
        u = limited(V(xp), c3_p + low * (c3_p_lg - c3_p));
        icg = gm_p * (u + c2_p * u * u) + ddt(q2_p * u * u);

        // common-source path
        tau = tau_n + low * (tau_n_lg - tau_n);
        I(xn) <+ V(xn) - vin;
        I(xn) <+ tau * ddt(V(xn));
        u = limited(V(xn), c3_n + low * (c3_n_lg - c3_n));
        ics = gm_n * (u + c2_n * u * u) + ddt(q2_n * u * u);

        // CG: drain current out of rfin, falling as rfin rises; in low gain all but
        // its share is dumped to vdd
        branch_p = V(state) * (idrain_p - icg);
        swing_p = saturation(V(outp, vss), vout0_p, vfloor_p, vknee_p);
        share = 1 + low * (share_p - 1);
        I(outp, rfin) <+ share * swing_p * branch_p;
        I(vdd, rfin) <+ (1 - share) * branch_p;
        I(rfin, vss) <+ V(state) * gx * vin + ddt(cin * V(rfin, vss));
        I(lp1, outp) <+ V(lp1, outp) / rload_p;
        cout = cout_p + low * (cout_p_lg - cout_p);
        I(outp, vss) <+ cout * ddt(V(outp, vss));

        // CS: drain current into vss, rising with rfin
        branch_n = V(state) * (idrain_n + ics);
        swing_n = saturation(V(outn, vss), vout0_n, vfloor_n, vknee_n);
        share = 1 + low * (share_n - 1);
        I(outn, vss) <+ share * swing_n * branch_n;
        I(vdd, vss) <+ (1 - share) * branch_n;
        I(lp2, outn) <+ V(lp2, outn) / rload_n;
        cout = cout_n + low * (cout_n_lg - cout_n);
        I(outn, vss) <+ cout * ddt(V(outn, vss));

        // bias supply current
        I(vdd, vss) <+ isleep + V(state) * ibias;
    end
endmodule
