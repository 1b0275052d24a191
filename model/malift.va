// MALIFT behavioural model: photocurrent in, differential voltage out.
//
// Continuous-time Verilog-A for OpenVAF (ddt only). The parameters are fitted at each
// corner by the model bench (model/bench.py) from transistor runs of the whole chain at
// 0.4 pF; each equation below is the one that the fit uses (model/fit.py).
//
//   i_ac   = i_in - i_avg,  i_avg = i_in / (1 + s/w_low)    offset loop: the lower corner
//   w_low  = 2 pi f_low_per_ohm zt(vg)                      its loop gain follows the chain's
//   i_c    = i_ac - c3_in i_ac^3                            TIA compression
//   zt(vg) = zt_max / ((1 + k1 d1) (1 + k2 d2))             two degenerated VGA stages
//   d_i    = 1 / (1 + b_deg vov_i)                          share of stage i's degeneration left
//   vov_i  = v_s ln(1 + exp((vg - v_th_i) / v_s))           overdrive of its triode device
//   d      = (d1 + d2) / 2                                  the chain's share
//   H(s)   = 1 / ((1 + s/(q1 w1) + s^2/w1^2) (1 + s/(q2 w2) + s^2/w2^2))
//   x      = x_hi (1 - d) + x_lo d + 4 x_bow d (1 - d)      for x in f1, q1, f2, q2: the
//                                                           poles move with the degeneration
//   v      = polarity zt(vg) H(s) (i_c + i_n)
//   vout   = v - c3_out v^3 + v_n                           output stage compression
//   i_n    input noise current, sn (1 + f_c/f + (f/f_n)^2) A^2/Hz
//   v_n    output noise voltage, sv_out V^2/Hz
//
// vout is outp - outn, about vcm. The input sits at vin behind r_in. vg is the gain pin's
// voltage; the pin draws no current. Noise is silent in a transient.
`include "constants.vams"
`include "disciplines.vams"

module malift(iin, vgain, outp, outn, vss);
    inout iin, vgain, outp, outn, vss;
    electrical iin, vgain, outp, outn, vss;
    // internal states, each an equation (unit: A for currents, V for voltages)
    electrical avg, nw, nf, b1a, b1b, b2a, b2b, no;

    // input
    parameter real vin = 0.5 from (0:inf);          // TIA input level, V
    parameter real r_in = 10.0 from (0:inf);        // input resistance, Ohm
    // gain law
    parameter real zt_max = 12000.0 from (0:inf);   // Ohm
    parameter real k1 = 2.0 from [0:inf);           // stage 1's degeneration, gm R / 2
    parameter real k2 = 2.0 from [0:inf);           // stage 2's
    parameter real b_deg = 10.0 from [0:inf);       // 1/V
    parameter real v_th1 = 0.6;                     // V, stage 1's triode device
    parameter real v_th2 = 0.6;                     // V, stage 2's
    parameter real v_s = 0.05 from (0:inf);         // V
    parameter real polarity = -1.0 from [-1:1];
    // lower corner
    parameter real f_low_per_ohm = 2.0 from (0:inf);// Hz per Ohm of zt
    // upper poles, at full gain (hi) and none (lo)
    parameter real f1_hi = 1.0e9 from (0:inf);      // full gain, Hz
    parameter real f1_lo = 1.0e9 from (0:inf);      // no gain, Hz
    parameter real f1_bow = 0.0;                    // bow at d = 0.5
    parameter real q1_hi = 0.7 from (0:inf);        // full gain
    parameter real q1_lo = 0.7 from (0:inf);        // no gain
    parameter real q1_bow = 0.0;                    // bow at d = 0.5
    parameter real f2_hi = 2.0e9 from (0:inf);      // full gain, Hz
    parameter real f2_lo = 2.0e9 from (0:inf);      // no gain, Hz
    parameter real f2_bow = 0.0;                    // bow at d = 0.5
    parameter real q2_hi = 0.7 from (0:inf);        // full gain
    parameter real q2_lo = 0.7 from (0:inf);        // no gain
    parameter real q2_bow = 0.0;                    // bow at d = 0.5
    // distortion
    parameter real c3_in = 0.0 from [0:inf);        // 1/A^2
    parameter real c3_out = 0.0 from [0:inf);       // 1/V^2
    // noise
    parameter real sn = 1e-22 from [0:inf);         // A^2/Hz
    parameter real f_c = 1.0e6 from [0:inf);        // flicker corner, Hz
    parameter real f_n = 1.0e9 from (0:inf);        // rise, Hz
    parameter real sv_out = 0.0 from [0:inf);       // V^2/Hz
    // output
    parameter real vcm = 0.4;                       // V

    real vg, d1, d2, d, zt, w_low, i_in, i_ac, i_c, w1, q1, w2, q2, v, y;

    analog begin
        vg = V(vgain, vss);
        d1 = 1.0 / (1.0 + b_deg * v_s * ln(1.0 + exp((vg - v_th1) / v_s)));
        d2 = 1.0 / (1.0 + b_deg * v_s * ln(1.0 + exp((vg - v_th2) / v_s)));
        d = 0.5 * (d1 + d2);
        zt = zt_max / ((1.0 + k1 * d1) * (1.0 + k2 * d2));
        w_low = `M_TWO_PI * f_low_per_ohm * zt;
        w1 = `M_TWO_PI * (f1_hi * (1.0 - d) + f1_lo * d + 4.0 * f1_bow * d * (1.0 - d));
        q1 = q1_hi * (1.0 - d) + q1_lo * d + 4.0 * q1_bow * d * (1.0 - d);
        w2 = `M_TWO_PI * (f2_hi * (1.0 - d) + f2_lo * d + 4.0 * f2_bow * d * (1.0 - d));
        q2 = q2_hi * (1.0 - d) + q2_lo * d + 4.0 * q2_bow * d * (1.0 - d);

        // input: photocurrent into the pin
        I(iin, vss) <+ (V(iin, vss) - vin) / r_in;
        i_in = (V(iin, vss) - vin) / r_in;
        // the gain pin draws no current

        // offset loop: V(avg) = i_in / (1 + s/w_low)
        I(avg) <+ V(avg) - i_in + ddt(V(avg)) / w_low;
        i_ac = i_in - V(avg);
        i_c = i_ac - c3_in * i_ac * i_ac * i_ac;

        // input noise current: white and flicker part V(nw), rising part from the slope of V(nf)
        I(nw) <+ V(nw);
        I(nw) <+ white_noise(sn, "input");
        I(nw) <+ flicker_noise(sn * f_c, 1.0, "input_flicker");
        I(nf) <+ V(nf);
        I(nf) <+ white_noise(sn, "input_rising");

        // two second-order sections: V(b1a) follows the input, V(b1b) = its slope / w1
        I(b1a) <+ ddt(V(b1a)) / w1 - V(b1b);
        I(b1b) <+ ddt(V(b1b)) / w1 + V(b1b) / q1 + V(b1a)
                  - polarity * zt * (i_c + V(nw) + ddt(V(nf)) / (`M_TWO_PI * f_n));
        I(b2a) <+ ddt(V(b2a)) / w2 - V(b2b);
        I(b2b) <+ ddt(V(b2b)) / w2 + V(b2b) / q2 + V(b2a) - V(b1a);

        v = V(b2a);
        // output noise voltage V(no), silent in a transient
        I(no) <+ V(no);
        I(no) <+ white_noise(sv_out, "output");
        y = v - c3_out * v * v * v + V(no);
        V(outp, vss) <+ vcm + 0.5 * y;
        V(outn, vss) <+ vcm - 0.5 * y;
    end
endmodule
