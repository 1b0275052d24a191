// MALIFT: photocurrent into iin, differential voltage between outp and outn.
`include "constants.vams"
`include "disciplines.vams"

module malift(iin, vgain, outp, outn, vss);
    inout iin, vgain, outp, outn, vss;
    electrical iin, vgain, outp, outn, vss;
    // one equation each, in A for currents and V for voltages
    electrical avg, nw, nf, b1a, b1b, b2a, b2b, no;

    // INPUT AND OUTPUT LEVELS
    parameter real vin = 0.5 from (0:inf);          // TIA input, V
    parameter real r_in = 10.0 from (0:inf);        // Ohm
    parameter real vcm = 0.4;                       // output common mode, V
    parameter real polarity = -1.0 from [-1:1];

    // GAIN LAW
    parameter real zt_max = 12000.0 from (0:inf);   // Ohm
    parameter real k1 = 2.0 from [0:inf);           // stage 1, gm R / 2 with its device off
    parameter real k2 = 2.0 from [0:inf);           // stage 2
    parameter real b_deg = 10.0 from [0:inf);       // 1/V
    parameter real v_th1 = 0.6;                     // stage 1 device turns on, V
    parameter real v_th2 = 0.6;                     // stage 2, V
    parameter real v_s = 0.05 from (0:inf);         // V

    // LOWER CORNER
    parameter real f_low_max = 20.0e3 from (0:inf);  // at zt = zt_max, Hz
    parameter real low_exp = 1.0;                   // f_low grows as zt^low_exp

    // UPPER POLES, FULL GAIN (hi), NO GAIN (lo), BOW AT d = 0.5
    parameter real f1_hi = 1.0e9 from (0:inf);      // Hz
    parameter real f1_lo = 1.0e9 from (0:inf);
    parameter real f1_bow = 0.0;
    parameter real q1_hi = 0.7 from (0:inf);
    parameter real q1_lo = 0.7 from (0:inf);
    parameter real q1_bow = 0.0;
    parameter real f2_hi = 2.0e9 from (0:inf);      // Hz
    parameter real f2_lo = 2.0e9 from (0:inf);
    parameter real f2_bow = 0.0;
    parameter real q2_hi = 0.7 from (0:inf);
    parameter real q2_lo = 0.7 from (0:inf);
    parameter real q2_bow = 0.0;

    // DISTORTION
    parameter real c3_in = 0.0 from [0:inf);        // 1/A^2
    parameter real c3_out = 0.0 from [0:inf);       // 1/V^2

    // NOISE
    parameter real sn = 1e-22 from [0:inf);         // input current, white, A^2/Hz
    parameter real f_c = 1.0e6 from [0:inf);        // its flicker corner, Hz
    parameter real f_n = 1.0e9 from (0:inf);        // where it rises by 3 dB, Hz
    parameter real sv_out = 0.0 from [0:inf);       // output voltage, white, V^2/Hz

    real vg, d1, d2, d, zt, w_low, w1, q1, w2, q2, i_in, i_ac, i_c, v, y;

    analog begin
        // gain law: each stage's triode device takes over from its degeneration resistor
        vg = V(vgain, vss);
        d1 = 1.0 / (1.0 + b_deg * v_s * ln(1.0 + exp((vg - v_th1) / v_s)));
        d2 = 1.0 / (1.0 + b_deg * v_s * ln(1.0 + exp((vg - v_th2) / v_s)));
        d = 0.5 * (d1 + d2);
        zt = zt_max / ((1.0 + k1 * d1) * (1.0 + k2 * d2));

        // corners
        w_low = `M_TWO_PI * f_low_max * pow(zt / zt_max, low_exp);
        w1 = `M_TWO_PI * (f1_hi * (1.0 - d) + f1_lo * d + 4.0 * f1_bow * d * (1.0 - d));
        q1 = q1_hi * (1.0 - d) + q1_lo * d + 4.0 * q1_bow * d * (1.0 - d);
        w2 = `M_TWO_PI * (f2_hi * (1.0 - d) + f2_lo * d + 4.0 * f2_bow * d * (1.0 - d));
        q2 = q2_hi * (1.0 - d) + q2_lo * d + 4.0 * q2_bow * d * (1.0 - d);

        // input and offset loop: i_ac = i_in s/(s + w_low)
        i_in = (V(iin, vss) - vin) / r_in;
        I(iin, vss) <+ i_in;
        I(avg) <+ V(avg) - i_in + ddt(V(avg)) / w_low;
        i_ac = i_in - V(avg);
        i_c = i_ac - c3_in * i_ac * i_ac * i_ac;

        // input noise: sn (1 + f_c/f) on V(nw), sn (f/f_n)^2 from the slope of V(nf)
        I(nw) <+ V(nw);
        I(nw) <+ white_noise(sn, "input");
        I(nw) <+ flicker_noise(sn * f_c, 1.0, "input_flicker");
        I(nf) <+ V(nf);
        I(nf) <+ white_noise(sn, "input_rising");

        // two second-order sections, V(b1b) and V(b2b) being the slopes over w1 and w2
        I(b1a) <+ ddt(V(b1a)) / w1 - V(b1b);
        I(b1b) <+ ddt(V(b1b)) / w1 + V(b1b) / q1 + V(b1a)
                  - polarity * zt * (i_c + V(nw) + ddt(V(nf)) / (`M_TWO_PI * f_n));
        I(b2a) <+ ddt(V(b2a)) / w2 - V(b2b);
        I(b2b) <+ ddt(V(b2b)) / w2 + V(b2b) / q2 + V(b2a) - V(b1a);

        // output stage and its noise
        I(no) <+ V(no);
        I(no) <+ white_noise(sv_out, "output");
        v = V(b2a);
        y = v - c3_out * v * v * v + V(no);
        V(outp, vss) <+ vcm + 0.5 * y;
        V(outn, vss) <+ vcm - 0.5 * y;
    end
endmodule
