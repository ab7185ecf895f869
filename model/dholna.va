// dholna: behavioural model of the balun LNA, fitted from its transistor runs

`include "constants.vams"
`include "disciplines.vams"

module dholna(rfin, outp, outn, lp1, lp2, en, vdd, vss);
    inout rfin, outp, outn, lp1, lp2, en, vdd, vss;
    electrical rfin, outp, outn, lp1, lp2, en, vdd, vss;
    electrical xp, xn, state;

    // input port
    parameter real vin0 = 0.0;                  // rfin at the operating point (V)
    parameter real gx = 0.0;                    // input conductance beside the CG current (S)
    parameter real cin = 0.0 from [0:inf);      // input capacitance (F)

    // common-gate path to outp
    parameter real idrain_p = 2e-3 from [0:inf);
    parameter real gm_p = 20e-3 from [0:inf);
    parameter real tau_p = 0.0 from [0:inf);
    parameter real c3_p = 0.0;                  // cubic term (1/V^2)
    parameter real rload_p = 300.0 from (0:inf);
    parameter real cout_p = 0.0 from [0:inf);

    // common-source path to outn
    parameter real idrain_n = 4e-3 from [0:inf);
    parameter real gm_n = 40e-3 from [0:inf);
    parameter real tau_n = 0.0 from [0:inf);
    parameter real c3_n = 0.0;
    parameter real rload_n = 150.0 from (0:inf);
    parameter real cout_n = 0.0 from [0:inf);

    // bias and power-down
    parameter real ibias = 1e-3 from [0:inf);       // bias supply current, enabled (A)
    parameter real isleep = 0.0 from [0:inf);       // supply current with en low (A)
    parameter real tau_bias = 0.1e-6 from (0:inf);  // en to both drain currents (s)
    parameter real en_width = 0.02 from (0:inf);    // width of the en threshold (V)

    real enable, vin, vsat_p, vsat_n, icg, ics;

    analog begin
        // enable as a first-order state, threshold at half the supply
        enable = 0.5 * (1 + tanh((V(en, vss) - 0.5 * V(vdd, vss)) / en_width));
        I(state) <+ V(state) - enable;
        I(state) <+ ddt(tau_bias * V(state));

        // each path's input, behind its pole
        vin = V(rfin, vss) - vin0;
        I(xp) <+ V(xp) - vin;
        I(xp) <+ ddt(tau_p * V(xp));
        I(xn) <+ V(xn) - vin;
        I(xn) <+ ddt(tau_n * V(xn));

        // A compressive cubic is carried by tanh, whose series has the same cubic
        // term, so the curve saturates instead of folding back at large inputs.
        if (c3_p < 0) begin
            vsat_p = 1 / sqrt(-3 * c3_p);
            icg = gm_p * vsat_p * tanh(V(xp) / vsat_p);
        end else
            icg = gm_p * (V(xp) + c3_p * pow(V(xp), 3));
        if (c3_n < 0) begin
            vsat_n = 1 / sqrt(-3 * c3_n);
            ics = gm_n * vsat_n * tanh(V(xn) / vsat_n);
        end else
            ics = gm_n * (V(xn) + c3_n * pow(V(xn), 3));

        // CG: drain current from outp to rfin, falling as rfin rises
        I(outp, rfin) <+ V(state) * (idrain_p - icg);
        I(rfin, vss) <+ V(state) * gx * vin + ddt(cin * V(rfin, vss));
        I(lp1, outp) <+ V(lp1, outp) / rload_p;
        I(outp, vss) <+ ddt(cout_p * V(outp, vss));

        // CS: drain current from outn to vss, rising with rfin
        I(outn, vss) <+ V(state) * (idrain_n + ics);
        I(lp2, outn) <+ V(lp2, outn) / rload_n;
        I(outn, vss) <+ ddt(cout_n * V(outn, vss));

        // bias supply current
        I(vdd, vss) <+ isleep + V(state) * ibias;
    end
endmodule
