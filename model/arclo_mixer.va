// ARCLO mixer behavioural model

`include "disciplines.vams"

module arclo_mixer(vdd, vss, rfp, rfn, lop, lon, ifp, ifn, d5, d4, d3, d2, d1, d0, comp);
    inout vdd, vss, rfp, rfn, lop, lon, ifp, ifn, d5, d4, d3, d2, d1, d0, comp;
    electrical vdd, vss, rfp, rfn, lop, lon, ifp, ifn, d5, d4, d3, d2, d1, d0, comp;

    // input coupling and transconductor
    parameter real a_in = 0.9 from (0:inf);        // pair gate over RF pin voltage, differential, at 2.41 GHz
    parameter real gm1 = 4e-3 from (0:inf);        // d(I_p - I_n)/dv at the gates, DC
    parameter real gm3 = -0.05;                    // third-order term of I_p - I_n, A/V^3
    parameter real k_rf = 0.9 from (0:inf);        // conversion at 2.4 GHz over the tanh's own, on gm1
    parameter real polarity = 1 from [-1:1];       // sign of the IF for a positive RF with LOP high

    // switching quad
    parameter real v_sw = 0.1 from (0:inf);        // edge of the quad's DC steering, tanh(V_LO / v_sw)

    // load, IF pole and common mode
    parameter real r_out = 8e3 from (0:inf);       // differential resistance of the IF nodes
    parameter real c_out = 0.2e-12 from (0:inf);   // differential capacitance of the IF nodes
    parameter real vcm = 1.05;                     // IF common mode

    // offset and trim DAC
    parameter real i_os = 0;                       // I_p - I_n offset current, before trim
    parameter real i_unit = 0.12e-6 from [0:inf);  // unit current of the trim DAC
    parameter real i_bit5 = -1;                    // each bit's own current; below 0, 2^k i_unit
    parameter real i_bit4 = -1;
    parameter real i_bit3 = -1;
    parameter real i_bit2 = -1;
    parameter real i_bit1 = -1;
    parameter real i_bit0 = -1;

    // comparator
    parameter real vos_comp = 0;                   // input-referred offset
    parameter real v_res = 50e-6 from (0:inf);     // input that swings the output by 76%
    parameter real v_logic = 20e-3 from (0:inf);   // width of a code input's threshold

    real v_gate, i_gm, s_lo, supply, i_dac, i_total;
    real b5, b4, b3, b2, b1, b0, w5, w4, w3, w2, w1, w0;

    analog begin
        // transconductor with its cubic term
        v_gate = a_in * V(rfp, rfn);
        i_gm = k_rf * (gm1 * v_gate + gm3 * v_gate * v_gate * v_gate);

        // smooth switching by the LO
        s_lo = tanh(V(lop, lon) / v_sw);

        // trim DAC: a high bit steers its current into IFN
        supply = V(vdd, vss);
        b5 = 0.5 * (1 + tanh((V(d5, vss) - 0.5 * supply) / v_logic));
        b4 = 0.5 * (1 + tanh((V(d4, vss) - 0.5 * supply) / v_logic));
        b3 = 0.5 * (1 + tanh((V(d3, vss) - 0.5 * supply) / v_logic));
        b2 = 0.5 * (1 + tanh((V(d2, vss) - 0.5 * supply) / v_logic));
        b1 = 0.5 * (1 + tanh((V(d1, vss) - 0.5 * supply) / v_logic));
        b0 = 0.5 * (1 + tanh((V(d0, vss) - 0.5 * supply) / v_logic));
        w5 = (i_bit5 < 0) ? 32 * i_unit : i_bit5;
        w4 = (i_bit4 < 0) ? 16 * i_unit : i_bit4;
        w3 = (i_bit3 < 0) ? 8 * i_unit : i_bit3;
        w2 = (i_bit2 < 0) ? 4 * i_unit : i_bit2;
        w1 = (i_bit1 < 0) ? 2 * i_unit : i_bit1;
        w0 = (i_bit0 < 0) ? i_unit : i_bit0;
        i_dac = w5 * (1 - 2 * b5) + w4 * (1 - 2 * b4) + w3 * (1 - 2 * b3)
              + w2 * (1 - 2 * b2) + w1 * (1 - 2 * b1) + w0 * (1 - 2 * b0);

        // current into IFP less current into IFN
        i_total = polarity * i_gm * s_lo + i_os + i_dac;

        // load and IF pole, each side to the common mode
        I(ifp, vss) <+ (V(ifp, vss) - vcm) / (0.5 * r_out) + 2 * c_out * ddt(V(ifp, vss)) - 0.5 * i_total;
        I(ifn, vss) <+ (V(ifn, vss) - vcm) / (0.5 * r_out) + 2 * c_out * ddt(V(ifn, vss)) + 0.5 * i_total;

        // comparator: high when IFP is above IFN by more than its offset
        V(comp, vss) <+ 0.5 * supply * (1 + tanh((V(ifp, ifn) - vos_comp) / v_res));
    end
endmodule
