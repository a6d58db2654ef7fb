cinlna-sg13 detpair: the detector pair's conversion mismatch, both detectors fed the same tone
* Design review R4 (the architecture, Test mode: k mismatch). Two lna_det cells, biased by lna_bias
* with det_en high, take the same 4 GHz tone, each through its own input capacitor Cd, from one
* node driven from 50 ohm and terminated in 50 ohm as the matched pad is: the node's amplitude is
* the pad's at the tester's levels P1 and P2 (benches/tester_levels.inc: EMF A = 2 sqrt(2 Rs P)). With equal inputs the tester's ratio (d2(P2) - d2(P1))/(d1(P2) - d1(P1)) is
* 1 for a matched pair, so detpair_err_db = |10 log10 of that ratio| is the gain error that the
* pair's conversion mismatch alone gives. det_en rises at 5 ns with no tone, as in the datasheet's
* procedure: each lna_det zeroes itself (the zero ends 250-400 ns after det_en) and holds. The tone
* comes at 505 ns, P1 then P2 then the third level, 100 ns each (the readings settle to 0.1 uV in
* 80 ns). A reading is the time mean of dout
* over the level's last 20 ns (80 periods of 4 GHz, whole cycles). detpair_read_min_v and
* _max_v are the lowest and highest of the four readings, the window that lna_mux must pass
* (design review F6); detpair_settle_uv is the largest change of a reading between its last two
* 20 ns windows. A third level, 20 dB above P2 (the LNA's gain at 2.4 GHz at ss_cold, 19.76 dB in
* the testmode bench's ac deck of the sign-off run of edb91ed, so dout's detector's own tone at
* P2 there), gives detpair_low_v, the lower of the
* two readings at it: the bottom of the test mode's window, where dout's reading sits (the rows
* detpair_low and detpair_high hold the window at ss_cold over the 30 samples). Top-level wire loads as
* lna_top has them (spice/lna_wires.spice).
.include spice/lna_wires.spice
.include benches/tester_levels.inc
.param a3={10*a2}
vdd vdd 0 {vdd}
iref vdd iref 50u
* det_en from 0 to vdd at 5 ns (a logic edge)
vden den 0 pwl(0 0 5n 0 5.1n {vdd})
xbias iref vbcg vbn vbnc vbpc vbc vbd den 0 0 bias_den vdd 0 lna_bias
xd1 rf vbd den d1 vdd 0 lna_det
xd2 rf vbd den d2 vdd 0 lna_det
xw rf 0 0 vbcg vbn vbnc vbpc vbc vbd d1 d2 0 iref den 0 0 0 0 0 0 0 0 lna_wires
* no tone to 505 ns, then P1 to 605 ns, P2 to 705 ns, P2 + 20 dB to 805 ns
vam am 0 pwl(0 0 505n 0 505.1n {a1} 605n {a1} 605.1n {a2} 705n {a2} 705.1n {a3})
brf n1 0 v = v(am)*sin(6.283185307179586*4e9*time)
rs n1 rf 50
* the matched pad's 50 ohm (the LNA's input resistance)
rterm rf 0 50
* the step follows the signal (trtol = 1, as in the test-mode transient): long steps through the
* zero, ~10 ps under the tone
.option trtol=1
.control
set num_threads=1
save d1 d2 rf
tran 12.5p 805n 0 1n
meas tran d1_p1 avg v(d1) from=585n to=605n
meas tran d2_p1 avg v(d2) from=585n to=605n
meas tran d1_p2 avg v(d1) from=685n to=705n
meas tran d2_p2 avg v(d2) from=685n to=705n
meas tran d1_p1e avg v(d1) from=565n to=585n
meas tran d2_p1e avg v(d2) from=565n to=585n
meas tran d1_p2e avg v(d1) from=665n to=685n
meas tran d2_p2e avg v(d2) from=665n to=685n
meas tran rf_pp pp v(rf) from=685n to=705n
meas tran d1_p3 avg v(d1) from=785n to=805n
meas tran d2_p3 avg v(d2) from=785n to=805n
let delta1_mv = 1e3*(d1_p2 - d1_p1)
let delta2_mv = 1e3*(d2_p2 - d2_p1)
let detpair_err_db = abs(10*log10(delta2_mv/delta1_mv))
let rd = vector(4)
let rd[0] = d1_p1
let rd[1] = d1_p2
let rd[2] = d2_p1
let rd[3] = d2_p2
let detpair_read_min_v = vecmin(rd)
let detpair_read_max_v = vecmax(rd)
let rd3 = vector(2)
let rd3[0] = d1_p3
let rd3[1] = d2_p3
let detpair_low_v = vecmin(rd3)
let ds = vector(4)
let ds[0] = abs(d1_p1 - d1_p1e)
let ds[1] = abs(d1_p2 - d1_p2e)
let ds[2] = abs(d2_p1 - d2_p1e)
let ds[3] = abs(d2_p2 - d2_p2e)
let detpair_settle_uv = 1e6*vecmax(ds)
* the node's amplitude at -35 dBm, against the pad's 5.6 mV
let rf_peak_mv = 500*rf_pp
print delta1_mv delta2_mv detpair_err_db detpair_read_min_v detpair_read_max_v detpair_low_v detpair_settle_uv rf_peak_mv
.endc
.end
