`include "disciplines.vams"
`include "constants.vams"

module strumdac_model(vrefh, vrefl, vcm, out, s0, s1, s2, s3, s4, s5, mode, vdd, vss);
inout vrefh, vrefl, vcm, out;
input s0, s1, s2, s3, s4, s5, mode, vdd, vss;
electrical vrefh, vrefl, vcm, out, s0, s1, s2, s3, s4, s5, mode, vdd, vss;
electrical [1:63] t;
electrical tap, sum, x;

// string units, r1 at vrefl
parameter real r1 = 200, r2 = 200, r3 = 200, r4 = 200, r5 = 200, r6 = 200, r7 = 200, r8 = 200;
parameter real r9 = 200, r10 = 200, r11 = 200, r12 = 200, r13 = 200, r14 = 200, r15 = 200, r16 = 200;
parameter real r17 = 200, r18 = 200, r19 = 200, r20 = 200, r21 = 200, r22 = 200, r23 = 200, r24 = 200;
parameter real r25 = 200, r26 = 200, r27 = 200, r28 = 200, r29 = 200, r30 = 200, r31 = 200, r32 = 200;
parameter real r33 = 200, r34 = 200, r35 = 200, r36 = 200, r37 = 200, r38 = 200, r39 = 200, r40 = 200;
parameter real r41 = 200, r42 = 200, r43 = 200, r44 = 200, r45 = 200, r46 = 200, r47 = 200, r48 = 200;
parameter real r49 = 200, r50 = 200, r51 = 200, r52 = 200, r53 = 200, r54 = 200, r55 = 200, r56 = 200;
parameter real r57 = 200, r58 = 200, r59 = 200, r60 = 200, r61 = 200, r62 = 200, r63 = 200, r64 = 200;

// selector path conductance against tap voltage, about vcm
parameter real path_g0 = 0.4e-3 from (0:inf);
parameter real path_g1 = 0.0;
parameter real path_g2 = 0.0;
parameter real path_g3 = 0.0;
parameter real path_g4 = 0.0;
parameter real path_g5 = 0.0;
parameter real path_g6 = 0.0;

// gain network
parameter real rin = 400e3 from (0:inf);
parameter real rf_fast = 417e3 from (0:inf);
parameter real rf_lp = 423e3 from (0:inf);
parameter real cf_fast = 0.3e-12 from [0:inf);
parameter real cf_lp = 0.3e-12 from [0:inf);
parameter real csum_fast = 0.35e-12 from [0:inf);
parameter real csum_lp = 0.35e-12 from [0:inf);

// amplifier, input error d(u) = vos + g1 u + ... + g7 u^7 with u = v(out) - v(vcm)
parameter real vos_fast = 0.0;
parameter real g1_fast = 1e-3 from (0:inf);
parameter real g2_fast = 0.0;
parameter real g3_fast = 0.0;
parameter real g4_fast = 0.0;
parameter real g5_fast = 0.0;
parameter real g6_fast = 0.0;
parameter real g7_fast = 0.0;
parameter real ugf_fast = 4e6 from (0:inf);
parameter real sr_rise_fast = 3e6 from (0:inf);
parameter real sr_fall_fast = 5e6 from (0:inf);
parameter real rout_fast = 5e3 from (0:inf);

parameter real vos_lp = 0.0;
parameter real g1_lp = 1e-3 from (0:inf);
parameter real g2_lp = 0.0;
parameter real g3_lp = 0.0;
parameter real g4_lp = 0.0;
parameter real g5_lp = 0.0;
parameter real g6_lp = 0.0;
parameter real g7_lp = 0.0;
parameter real ugf_lp = 2e6 from (0:inf);
parameter real sr_rise_lp = 1.5e6 from (0:inf);
parameter real sr_fall_lp = 2.5e6 from (0:inf);
parameter real rout_lp = 10e3 from (0:inf);

// beyond +-umax the error polynomial continues along its end slope
parameter real umax = 0.41 from (0:inf);

// internal integrator, and the width of the logic thresholds
parameter real cx = 1e-12 from (0:inf);
parameter real vlogic = 0.02 from (0:inf);

real r[0:63];
real h[0:5];
real half, m, weight, dv, gpath;
real vos, g1, g2, g3, g4, g5, g6, g7, ugf, sr_rise, sr_fall, rout, rf, cf, csum;
real u, uc, err, slope, vid, gm, isr, idrive;
integer bit;
genvar k;

analog function real poly;
    input u, c0, c1, c2, c3, c4, c5, c6, c7;
    real u, c0, c1, c2, c3, c4, c5, c6, c7;
    poly = c0 + u * (c1 + u * (c2 + u * (c3 + u * (c4 + u * (c5 + u * (c6 + u * c7))))));
endfunction

analog function real slope_of;
    input u, c1, c2, c3, c4, c5, c6, c7;
    real u, c1, c2, c3, c4, c5, c6, c7;
    slope_of = c1 + u * (2 * c2 + u * (3 * c3 + u * (4 * c4 + u * (5 * c5 + u * (6 * c6 + u * 7 * c7)))));
endfunction

analog begin
    r[0] = r1; r[1] = r2; r[2] = r3; r[3] = r4; r[4] = r5; r[5] = r6; r[6] = r7; r[7] = r8;
    r[8] = r9; r[9] = r10; r[10] = r11; r[11] = r12; r[12] = r13; r[13] = r14; r[14] = r15; r[15] = r16;
    r[16] = r17; r[17] = r18; r[18] = r19; r[19] = r20; r[20] = r21; r[21] = r22; r[22] = r23; r[23] = r24;
    r[24] = r25; r[25] = r26; r[26] = r27; r[27] = r28; r[28] = r29; r[29] = r30; r[30] = r31; r[31] = r32;
    r[32] = r33; r[33] = r34; r[34] = r35; r[35] = r36; r[36] = r37; r[37] = r38; r[38] = r39; r[39] = r40;
    r[40] = r41; r[41] = r42; r[42] = r43; r[43] = r44; r[44] = r45; r[45] = r46; r[46] = r47; r[47] = r48;
    r[48] = r49; r[49] = r50; r[50] = r51; r[51] = r52; r[52] = r53; r[53] = r54; r[54] = r55; r[55] = r56;
    r[56] = r57; r[57] = r58; r[58] = r59; r[59] = r60; r[60] = r61; r[61] = r62; r[62] = r63; r[63] = r64;

    // select and mode levels
    half = 0.5 * V(vdd, vss);
    h[0] = 0.5 * (1 + tanh((V(s0, vss) - half) / vlogic));
    h[1] = 0.5 * (1 + tanh((V(s1, vss) - half) / vlogic));
    h[2] = 0.5 * (1 + tanh((V(s2, vss) - half) / vlogic));
    h[3] = 0.5 * (1 + tanh((V(s3, vss) - half) / vlogic));
    h[4] = 0.5 * (1 + tanh((V(s4, vss) - half) / vlogic));
    h[5] = 0.5 * (1 + tanh((V(s5, vss) - half) / vlogic));
    m = 0.5 * (1 + tanh((V(mode, vss) - half) / vlogic));

    // string
    I(vrefl, t[1]) <+ V(vrefl, t[1]) / r[0];
    for (k = 1; k < 63; k = k + 1)
        I(t[k], t[k + 1]) <+ V(t[k], t[k + 1]) / r[k];
    I(t[63], vrefh) <+ V(t[63], vrefh) / r[63];

    // selector: code c connects t(64 - c), decoded inverted
    for (k = 1; k < 64; k = k + 1) begin
        weight = 1.0;
        for (bit = 0; bit < 6; bit = bit + 1)
            weight = weight * ((((64 - k) >> bit) & 1) ? h[bit] : 1 - h[bit]);
        dv = V(t[k], vcm);
        gpath = max(poly(dv, path_g0, path_g1, path_g2, path_g3, path_g4, path_g5, path_g6, 0.0), 1e-9);
        I(t[k], tap) <+ weight * gpath * V(t[k], tap);
    end
    weight = (1 - h[0]) * (1 - h[1]) * (1 - h[2]) * (1 - h[3]) * (1 - h[4]) * (1 - h[5]);
    dv = V(vrefh, vcm);
    gpath = max(poly(dv, path_g0, path_g1, path_g2, path_g3, path_g4, path_g5, path_g6, 0.0), 1e-9);
    I(vrefh, tap) <+ weight * gpath * V(vrefh, tap);

    // gain network
    rf = m * rf_fast + (1 - m) * rf_lp;
    cf = m * cf_fast + (1 - m) * cf_lp;
    csum = m * csum_fast + (1 - m) * csum_lp;
    I(tap, sum) <+ V(tap, sum) / rin;
    I(sum, out) <+ V(sum, out) / rf;
    I(out, sum) <+ cf * ddt(V(out, sum));
    I(sum, vss) <+ csum * ddt(V(sum, vss));

    // amplifier parameters of the mode
    vos = m * vos_fast + (1 - m) * vos_lp;
    g1 = m * g1_fast + (1 - m) * g1_lp;
    g2 = m * g2_fast + (1 - m) * g2_lp;
    g3 = m * g3_fast + (1 - m) * g3_lp;
    g4 = m * g4_fast + (1 - m) * g4_lp;
    g5 = m * g5_fast + (1 - m) * g5_lp;
    g6 = m * g6_fast + (1 - m) * g6_lp;
    g7 = m * g7_fast + (1 - m) * g7_lp;
    ugf = m * ugf_fast + (1 - m) * ugf_lp;
    sr_rise = m * sr_rise_fast + (1 - m) * sr_rise_lp;
    sr_fall = m * sr_fall_fast + (1 - m) * sr_fall_lp;
    rout = m * rout_fast + (1 - m) * rout_lp;

    // input error that holds the output at u
    u = V(out, vcm);
    uc = min(max(u, -umax), umax);
    slope = slope_of(uc, g1, g2, g3, g4, g5, g6, g7);
    err = poly(uc, vos, g1, g2, g3, g4, g5, g6, g7) + max(slope, g1) * (u - uc);

    // integrator, slew limited, driving out through rout
    vid = V(vcm, sum);
    gm = 2 * `M_PI * ugf * cx;
    isr = (vid > err) ? sr_rise * cx : sr_fall * cx;
    idrive = isr * tanh(gm * (vid - err) / isr);
    I(x, vss) <+ cx * ddt(V(x, vss)) - idrive;
    I(out, vss) <+ V(out, x) / rout;
end

endmodule
