// lna_model: behavioural model of cinlna-sg13's signal path (the architecture, Block diagram, Model).
//
// It stands in for the drawn core (lna_cg, lna_nc) with its bias and the detectors' load, between
// the pad node rfin, the output out and lx, the foot of the load choke. What lies around the core
// in benches/dut.spice stays real in the model's deck: the 50 ohm source, the 100 fF pad, the
// choke Ls (rfin to vss) and LL (vdd to lx), the top-level wire loads and the mixer load.
//
// Each stage is its short-circuit admittances, fitted by python/cinlna/fit.py from its own block
// bench (benches/model_blocks.sp) at the corner; an admittance is a conductance and a capacitance,
// y = g + j w c (a negative c is a lag or a feed-through against the current). The stages meet at
// the nodes ni (the pad, behind the noise) and d (lna_cg's drain, internal), as they do in
// lna_core; the pole of node d and the gain's fall with frequency come out of the composition:
//
//   input-referred noise   v(rfin) - v(ni) = vn (white, series), in (white) from ni to vss
//   lna_cg                 i_ni = (gcg_in + j w ccg_in) v(ni) P(tcg_in, tcg_in2)
//                                 + (gcg_rev + j w ccg_rev) v(d)
//                          i_d  = -(gm1 - j w ccg_fwd) v(ni) P(t1, t12) + (gd + j w cd) v(d)
//                          A1 = gm1 / gd, the node-d pole 1 / (2 pi rd cd) with rd = 1/gd (d alone)
//   lna_nc, at ni and d    the aux gates through Cc_n, Cc_p: (gna + j w cna) v(ni) P(tna, tna2);
//                          Mc's gate
//                          through Cc_c: (gnd + j w cnd) v(d); ni-d coupling (gnr + j w cnr);
//                          feedback of out onto ni and d: (gfa + j w cfa), (gfc + j w cfc)
//   drive                  the aux pair and the combiner, summed into one pad-referred voltage:
//                          vs = [(gma + j w cma) v(ni) P(tma, tma2)
//                                + (gmc + j w cmc) v(d) P(tmc, tmc2)] / g1
//   compression            i_out = g1 vs - g3 vs^3 (cubic, fitted around the 1 dB point)
//   lna_nc, at out and lx  (go + j w co) v(out); RL with its coupling col between out and lx;
//                          clx from lx to vss
//   detectors              (gdi + j w cdi) at ni, (gdo + j w cdo) at out (lna_det, test mode off)
//
// g1 is the drive's magnitude per volt at the pad at 4 GHz, so that |vs| = |v(rfin)| there and
// the cubic's amplitude is the pad's. P(t, t2) = 1 / ((1 + j w t)(1 + j w t2)): two poles, each an
// internal node (a 1 ohm, t farad section driven by the controlling voltage); a zero is the c term
// over g (the aux pair's and the combiner's g are ~0: their coupling caps make them high-passes).
// lna_cg and lna_nc are fitted with their gate lines (vbcg, vbnc, vbpc) closed by lna_bias. Continuous-time only
// (ddt, internal nodes, white_noise).

`include "constants.vams"
`include "disciplines.vams"

module cinlna_model(rfin, out, lx, vss);
    inout rfin, out, lx, vss;
    electrical rfin, out, lx, vss;
    electrical ni, d, vsn;
    electrical p_cgin, p_1, p_na, p_ma, p_mc;         // the first poles' nodes
    electrical p_cgin2, p_12, p_na2, p_ma2, p_mc2;    // the second poles' nodes

    // input-referred noise, white; rser carries vn (its Norton form), 1 mohm in series
    parameter real vn = 0.0 from [0:inf);          // V/sqrt(Hz)
    parameter real in = 0.0 from [0:inf);          // A/sqrt(Hz)
    parameter real rser = 1e-3 from (0:inf);
    // lna_cg
    parameter real gcg_in = 20e-3;
    parameter real ccg_in = 0.0;
    parameter real tcg_in = 0.0 from [0:inf);
    parameter real tcg_in2 = 0.0 from [0:inf);
    parameter real gcg_rev = 0.0;
    parameter real ccg_rev = 0.0;
    parameter real gm1 = 20e-3;
    parameter real ccg_fwd = 0.0;
    parameter real t1 = 0.0 from [0:inf);
    parameter real t12 = 0.0 from [0:inf);
    parameter real gd = 5e-3;
    parameter real cd = 0.0;
    // lna_nc: inputs, coupling and feedback
    parameter real gna = 0.0;
    parameter real cna = 0.0;
    parameter real tna = 0.0 from [0:inf);
    parameter real tna2 = 0.0 from [0:inf);
    parameter real gnd = 0.0;
    parameter real cnd = 0.0;
    parameter real gnr = 0.0;
    parameter real cnr = 0.0;
    parameter real gnr2 = 0.0;
    parameter real cnr2 = 0.0;
    parameter real gfa = 0.0;
    parameter real cfa = 0.0;
    parameter real gfc = 0.0;
    parameter real cfc = 0.0;
    // lna_nc: transconductances of the aux pair and the combiner
    parameter real gma = 30e-3;
    parameter real cma = 0.0;
    parameter real tma = 0.0 from [0:inf);
    parameter real tma2 = 0.0 from [0:inf);
    parameter real gmc = 10e-3;
    parameter real cmc = 0.0;
    parameter real tmc = 0.0 from [0:inf);
    parameter real tmc2 = 0.0 from [0:inf);
    // lna_nc: output
    parameter real go = 0.0;
    parameter real co = 0.0;
    parameter real rl = 200.0 from (0:inf);
    parameter real col = 0.0;
    parameter real clx = 0.0;
    // detectors' load
    parameter real gdi = 0.0;
    parameter real cdi = 0.0;
    parameter real gdo = 0.0;
    parameter real cdo = 0.0;
    // compression: i = g1 vs - g3 vs^3
    parameter real g1 = 50e-3 from (0:inf);
    parameter real g3 = 0.0;

    analog begin
        // noise at the pad
        I(rfin, ni) <+ V(rfin, ni) / rser + white_noise(vn * vn / (rser * rser), "vn");
        I(ni, vss) <+ white_noise(in * in, "in");

        // the poles: v(p) = v(control) / (1 + j w t), v(p2) = v(p) / (1 + j w t2)
        I(p_cgin, vss) <+ V(p_cgin, vss) + tcg_in * ddt(V(p_cgin, vss)) - V(ni, vss);
        I(p_cgin2, vss) <+ V(p_cgin2, vss) + tcg_in2 * ddt(V(p_cgin2, vss)) - V(p_cgin, vss);
        I(p_1, vss) <+ V(p_1, vss) + t1 * ddt(V(p_1, vss)) - V(ni, vss);
        I(p_12, vss) <+ V(p_12, vss) + t12 * ddt(V(p_12, vss)) - V(p_1, vss);
        I(p_na, vss) <+ V(p_na, vss) + tna * ddt(V(p_na, vss)) - V(ni, vss);
        I(p_na2, vss) <+ V(p_na2, vss) + tna2 * ddt(V(p_na2, vss)) - V(p_na, vss);
        I(p_ma, vss) <+ V(p_ma, vss) + tma * ddt(V(p_ma, vss)) - V(ni, vss);
        I(p_ma2, vss) <+ V(p_ma2, vss) + tma2 * ddt(V(p_ma2, vss)) - V(p_ma, vss);
        I(p_mc, vss) <+ V(p_mc, vss) + tmc * ddt(V(p_mc, vss)) - V(d, vss);
        I(p_mc2, vss) <+ V(p_mc2, vss) + tmc2 * ddt(V(p_mc2, vss)) - V(p_mc, vss);

        // lna_cg (ni: its source, d: its drain)
        I(ni, vss) <+ gcg_in * V(p_cgin2, vss) + ccg_in * ddt(V(p_cgin2, vss))
                    + gcg_rev * V(d, vss) + ccg_rev * ddt(V(d, vss));
        I(d, vss) <+ -gm1 * V(p_12, vss) + ccg_fwd * ddt(V(p_12, vss))
                    + gd * V(d, vss) + cd * ddt(V(d, vss));

        // lna_nc at ni and d: gate loads, the ni-d coupling, feedback from out
        I(ni, vss) <+ gna * V(p_na2, vss) + cna * ddt(V(p_na2, vss))
                    + gnr * V(d, vss) + cnr * ddt(V(d, vss))
                    + gfa * V(out, vss) + cfa * ddt(V(out, vss));
        I(d, vss) <+ gnd * V(d, vss) + cnd * ddt(V(d, vss))
                    + gnr2 * V(ni, vss) + cnr2 * ddt(V(ni, vss))
                    + gfc * V(out, vss) + cfc * ddt(V(out, vss));

        // drive: vsn carries the pad-referred voltage vs (a 1/g1 node)
        I(vsn, vss) <+ g1 * V(vsn, vss)
                    - (gma * V(p_ma2, vss) + cma * ddt(V(p_ma2, vss))
                       + gmc * V(p_mc2, vss) + cmc * ddt(V(p_mc2, vss)));

        // output current: the cubic
        I(out, vss) <+ g1 * V(vsn, vss) - g3 * V(vsn, vss) * V(vsn, vss) * V(vsn, vss);

        // output admittance, RL to lx, lx's own capacitance
        I(out, vss) <+ go * V(out, vss) + co * ddt(V(out, vss));
        I(out, lx) <+ V(out, lx) / rl + col * ddt(V(out, lx));
        I(lx, vss) <+ clx * ddt(V(lx, vss));

        // the two detectors' inputs
        I(ni, vss) <+ gdi * V(ni, vss) + cdi * ddt(V(ni, vss));
        I(out, vss) <+ gdo * V(out, vss) + cdo * ddt(V(out, vss));
    end
endmodule
