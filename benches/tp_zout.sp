cinlna-sg13 tp_zout: the test pin's output resistance with the test mode on, each mux setting
* What a tester's voltmeter sees at tp (datasheet, Test procedure): lna_bias, the two lna_det and
* lna_mux as lna_top joins them (spice/lna_top.spice), the tester's 1 Mohm || 10 pF at tp; the
* signal core is left out (it draws no current from the lines the mux reads: vbcg and vbn reach
* only gates) and each detector's rf input is held at 0 through 50 ohm (no tone). det_en rises at
* 10 ns (each lna_det zeroes itself, which ends 250-400 ns later, then holds); at 1000 ns a 5 uA
* current is drawn from tp (1 ns edge). The pin's resistance is the fall of v(tp), its mean over
* 1180-1200 ns against 980-1000 ns, per 5 uA, with the 1 Mohm load taken out of parallel. One transient a mux setting: din (s0),
* dout (s1), vbcg (s2), vbn (s3). A transient, not .op: with det_en high lna_det's hold node has no
* DC path and an operating point has no defined answer (docs/failures.md, 57).
* Figures: tp_r_din_ohm, tp_r_dout_ohm, tp_r_vbcg_ohm, tp_r_vbn_ohm, and the reading before the
* step, tp_din_v, tp_dout_v, tp_vbcg_v, tp_vbn_v.
vdd vdd 0 {vdd}
iref vdd iref 50u
vden den 0 pwl(0 0 10n 0 11n {vdd})
vs0 sel0 0 {vdd}
vs1 sel1 0 0
vs2 sel2 0 0
vs3 sel3 0 0
xbias iref vbcg vbn vbnc vbpc vbc vbd den 0 0 bias_den vdd 0 lna_bias
rin rfi 0 50
rout rfo 0 50
xdin rfi vbd den din vdd 0 lna_det
xdout rfo vbd den dout vdd 0 lna_det
xmux din dout vbcg vbn sel0 sel1 sel2 sel3 0 tp vdd 0 lna_mux
rtp tp 0 1meg
ctp tp 0 10p
itp tp 0 pwl(0 0 1000n 0 1001n 5u)
.control
set num_threads=1
save tp
* the sources of the settings not in use are set to 0, the one in use to the supply
let vsup = @vdd[dc]
tran 1n 1200n
meas tran v0_din avg v(tp) from=980n to=1000n
meas tran v1_din avg v(tp) from=1180n to=1200n
let tp_din_v = v0_din
let tp_r_din_ohm = 1/(5e-6/(v0_din - v1_din) - 1e-6)
print tp_din_v tp_r_din_ohm
alter vs0 dc = 0
alter vs1 dc = $&vsup
tran 1n 1200n
meas tran v0_dout avg v(tp) from=980n to=1000n
meas tran v1_dout avg v(tp) from=1180n to=1200n
let tp_dout_v = v0_dout
let tp_r_dout_ohm = 1/(5e-6/(v0_dout - v1_dout) - 1e-6)
print tp_dout_v tp_r_dout_ohm
alter vs1 dc = 0
alter vs2 dc = $&vsup
tran 1n 1200n
meas tran v0_vbcg avg v(tp) from=980n to=1000n
meas tran v1_vbcg avg v(tp) from=1180n to=1200n
let tp_vbcg_v = v0_vbcg
let tp_r_vbcg_ohm = 1/(5e-6/(v0_vbcg - v1_vbcg) - 1e-6)
print tp_vbcg_v tp_r_vbcg_ohm
alter vs2 dc = 0
alter vs3 dc = $&vsup
tran 1n 1200n
meas tran v0_vbn avg v(tp) from=980n to=1000n
meas tran v1_vbn avg v(tp) from=1180n to=1200n
let tp_vbn_v = v0_vbn
let tp_r_vbn_ohm = 1/(5e-6/(v0_vbn - v1_vbn) - 1e-6)
print tp_vbn_v tp_r_vbn_ohm
.endc
.end
