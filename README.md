# cinlna-sg13

A 2.4-5 GHz noise-cancelling low-noise amplifier, hard IP on IHP SG13G2 (sg13_lv MOS, rppd,
cap_cmim) at 1.2 V (1.08-1.32 V, -40 to 85 C), for a low-power multi-standard IoT receiver. It
takes the 50 ohm pad, gives 10 dB or more of voltage gain into the on-chip mixer's input device,
and has a DC-only test mode with which a production tester screens the gain from two detector
readings at two tone levels. A power-down pin (pd) turns every branch off with a wake-up under
1 us, and a low-power mode (lp, a bit of the serial word) halves the core's currents for ~57 %
of the power (docs/datasheet.md, Modes).

A common-gate stage matches the pad; a cascoded current-reuse NMOS-PMOS stage, driven from the
pad, sums its current with a common-source combiner driven from the common-gate drain, so that
the input device's channel noise cancels at the output (gma Rs = gmc R1).

## Block diagram

```
 rfin (pad) --+--> lna_cg: M1 common gate, gate at vbcg, R1 to vdd --> d --Cc_c--> Mc (CS) --+
 50 ohm source|                                                                              |
 Ls to vss    +--Cc_n--> Mn - Mnc -+  cascoded current-reuse                                 v
 (ind_q, off  +--Cc_p--> Mp - Mpc -+-- xa --Cx-------------------------------------> out (rfout) --> mixer
  the core)      Rf: xa -> Mp gate (DC)                                RL in series with LL to vdd
 lna_det x2: din senses rfin, dout senses rfout --> lna_mux (a0 din, a1 dout, a2 vbcg, a3 vbn) --> tp
 lna_bias: iref (50 uA) -> vbcg vbn vbnc vbpc vbc, vbd (0 when det_en = 0); pd: all off; lp: half current
 lna_ctrl (SystemVerilog): serial port rst_n, csb, sck, sdi -> det_en, s[3:0], lp;  pd (pin) -> lna_bias, lna_mux
```

| cell | what | source | drawn |
|---|---|---|---|
| lna_cg | M1, R1, gate decoupling Cg | xschem/lna_cg.sch | layout/lna_cg.py, 54.3 x 65.5 um |
| lna_nc | aux pair Mn-Mnc-Mpc-Mp, combiner Mc, Cc_n Cc_p Cc_c Cx, Rf Rb_n Rb_c, RL | xschem/lna_nc.sch | layout/lna_nc.py, 108.0 x 72.6 um |
| lna_bias | replica bias from iref, detector bias gated by det_en; pd: every branch and line off, det_en gated for the detectors; lp: the mirrors switched to half the core's currents | xschem/lna_bias.sch | schematic, estimated wire loads |
| lna_det | square-law envelope detector, zeroed when det_en rises, used twice as the matched pair | xschem/lna_det.sch | schematic, estimated wire loads |
| lna_mux | four transmission gates to the test pin, all open with pd high | xschem/lna_mux.sch | schematic, estimated wire loads |
| lna_core | lna_cg and lna_nc abutted | spice/lna_core.spice | layout/lna_core.py, 162.3 x 72.6 um |
| lna_top | the whole LNA; top-level wire loads in spice/lna_wires.spice | spice/lna_top.spice | not drawn |
| ind_q | inductor model, series R for Q 8 (Ls) or 6 (LL) at 3.5 GHz, off the core | spice/ind_q.spice | model |
| lna_ctrl | 3-wire serial control port (8-bit word, MSB first): the test-mode decode and the lp bit | rtl/lna_ctrl.sv | OpenROAD flow (flow/), 69 cells; gate-level netlist flow/lna_ctrl.gl.v (generated, `make gl-netlist`) |
| lna_model | behavioural model of the signal path: admittances, poles and zeros, cubic, input noise | model/lna_model.va | fitted per corner by python/cinlna/fit.py from block benches (benches/model.sh) |

![lna_cg](docs/lna_cg_sch.png)
![lna_nc](docs/lna_nc_sch.png)

## Layout

The drawn core, lna_cg (west) and lna_nc (east) abutted: 162.3 x 72.6 um, 11,783 um2 (0.0118
mm2), from `signoff run signoff/lna_core.toml` (lna_core.area_um2). Its MIMs (2.4, 2.3, 1.0, 1.0
and 0.3 pF) take most of it. Every port reaches the outline (rfin west, out east, lx, the bias
lines, vdd and vss south), a substrate-tap ring stands around M1, around Mc and around the aux
stack, every transistor row has a dummy at each end, and every DC route is drawn for the
highest-current corner's op current, which `make density` checks (layout/rules.py, the kit's
maximum current densities). docs/layout.md holds the floorplan with the core's pins, the shared
edge, where each MIM's bottom plate goes, and the extracted wiring per net against its budget in
measured dB per fF.

![the core as drawn](docs/lna_core_layout.png)

## Results

Figures from `signoff run signoff/cinlna.toml (make test in .ci/run, fresh clone)` at commit 603ab3d, one column a corner (worst value there; mismatch rows: the range of their samples).

| row | bench.figure | unit | tt | ss_cold | ss_hot | ff_cold | ff_hot_lo | ff_hot_hi | ss_bcs_hot | netlist |
|---|---|---|---|---|---|---|---|---|---|---|
| s11 | ac.s11_max_db | dB | -9.2582 | -9.2448 | -8.911 | -9.2725 | -9.2808 | -9.5189 | -9.405 | core extracted |
| gain | ac.gain_min_db | dB | 16.7287 | 15.9052 | 14.3127 | 18.7772 | 15.4038 | 16.4991 | 14.4708 | core extracted |
| nf | noise.nf_max_db | dB | 3.9101 | 3.3237 | 4.8487 | 3.0901 | 4.7812 | 4.4964 | 5.2748 | core extracted |
| p1db | model.p1db_dbm | dBm | -15.5012 | -16.5701 | -15.6131 | -15.1905 | -15.5576 | -14.2078 | -14.9238 | model |
| mc_gain | ac.gain_4g_db | dB |  | 16.7 to 17.77 (30 samples) |  |  |  |  |  | core extracted |
| mc_nf | noise.nf_4g_db | dB |  | 2.952 to 3.245 (30 samples) |  |  |  |  |  | core extracted |
| power | power.power_mw | mW | 7.0424256 |  |  |  |  |  |  | core extracted |
| testmode_2g4 | testmode.err_2g4_db | dB | 0.0725 | 0.1569 | 0.0018 | 0.3066 | 0.4298 | 0.1219 | 0.0532 | core extracted |
| testmode_4g | testmode.err_4g_db | dB | 0.2471 | 0.1848 | 0.1191 | 0.1973 | 0.2279 | 0.0474 | 0.1286 | core extracted |
| stability_k | stab.k_min |  | 4.67698 | 4.70271 | 5.00862 | 4.46951 | 4.63726 | 4.31647 | 5.52285 | core extracted |
| stability_delta | stab.delta_max |  | 0.450096 | 0.455507 | 0.469142 | 0.430803 | 0.444735 | 0.42384 | 0.460945 | core extracted |
| model_gain | model.gain_err_4g_db | dB | 0.0012 | 0.0001 | 0.0014 | 0.0023 | 0.001 | 0.0024 | 0.001 | model |
| nf_typical | noise.nf_max_db | dB | 3.9101 |  |  |  |  |  |  | core extracted |
| p1db_stretch | model.p1db_dbm | dBm | -15.5012 | -16.5701 | -15.6131 | -15.1905 | -15.5576 | -14.2078 | -14.9238 | model |
| p1db_transistors | model.p1db_tr_dbm | dBm | -15.8474 | -16.8484 | -15.8981 | -15.5311 | -15.9644 | -14.5458 | -15.0725 | core extracted |
| p1db_model_match | model.p1db_diff_db | dB | 0.3462 | 0.2782 | 0.285 | 0.3406 | 0.4068 | 0.338 | 0.1486 | model |
| testmode_settle | testmode.settle_uv | uV | 1.1962 | 0.5751 | 0.2196 | 0.3234 | 0.1698 | 0.0283 | 1.3121 | core extracted |
| testmode_drive | testmode.dout_drive |  | 0.3251 | 0.4232 | 0.2553 | 0.4026 | 0.2237 | 0.2379 | 0.2127 | core extracted |
| testmode_din_2g4 | testmode.din_diff_2g4_mv | mV | 1.3317 | 2.0267 | 1.1166 | 1.6575 | 0.7759 | 0.8394 | 0.8389 | core extracted |
| testmode_din_4g | testmode.din_diff_4g_mv | mV | 1.1797 | 1.7903 | 0.9897 | 1.3663 | 0.6831 | 0.7171 | 0.7781 | core extracted |
| testmode_drift_2g4 | testmode.drift_2g4_db | dB | 0.0293 | 0.0116 | 0.0269 | 0.0289 | 0.4736 | 0.2195 | 0.087 | hold part: schematic (lna_bias, lna_det) |
| testmode_drift_4g | testmode.drift_4g_db | dB | 0.0992 | 0.0 | 0.027 | 0.0806 | 0.3783 | 0.1388 | 0.0254 | hold part: schematic (lna_bias, lna_det) |
| cancellation | feedcut.nf_rise_min_db | dB | 4.6461 | 4.5651 | 5.597 | 3.7633 | 5.1485 | 4.6475 | 5.6582 | core extracted |
| suppression | feedcut.supp_min_db | dB | 6.1087 | 5.8201 | 5.719 | 6.5034 | 6.275 | 6.1517 | 6.5781 | core extracted |
| saturation | ac.vsat_min_mv | mV | 78.180874737 | -17.09423926 | -12.29781181 | 78.986920542 | -22.77014939 | -50.43327319 | -7.002747372 | core extracted |
| ctrl_failures | ctrl.failures |  | 0.0 |  |  |  |  |  |  | logic |
| ctrl_lint | ctrl.lint_warnings |  | 0.0 |  |  |  |  |  |  | logic |
| ctrl_gl_failures | ctrl.gl_failures |  | 0.0 |  |  |  |  |  |  | logic |
| ctrl_spice | ctrl_spice.spice_failures |  | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | logic (cells' transistors) |
| flow_route | flow.route_violations |  | 0.0 |  |  |  |  |  |  | logic |
| flow_drc | flow.drc_violations |  | 0.0 |  |  |  |  |  |  | logic |
| flow_setup_slow | flow.setup_slack_slow_ns | ns | 7.9986 |  |  |  |  |  |  | logic |
| flow_hold_slow | flow.hold_slack_slow_ns | ns | 0.297 |  |  |  |  |  |  | logic |
| flow_setup_fast | flow.setup_slack_fast_ns | ns | 8.0053 |  |  |  |  |  |  | logic |
| flow_hold_fast | flow.hold_slack_fast_ns | ns | 0.125 |  |  |  |  |  |  | logic |
| flow_sdc | flow.sdc_issues |  | 0.0 |  |  |  |  |  |  | logic |
| flow_electrical | flow.electrical_violations |  | 0.0 |  |  |  |  |  |  | logic |
| flow_netlist | flow.gl_netlist_diff_lines |  | 0.0 |  |  |  |  |  |  | logic |
| powerup_op | powerup.powerup_dev_pct | % | 0.0012520332812 | 4.5688670358e-05 | 0.00098907855353 | 0.00046362974173 | 0.015023278257 | 0.011784714398 | 0.0010365680915 | core extracted |
| powerup_vbd | powerup.vbd_settle_ns | ns | 21.883949616 | 28.719306546 | 28.10510842 | 16.097384392 | 18.190012187 | 16.855299045 | 23.346379797 | core extracted |
| detpair | detpair.detpair_err_db | dB |  | 0.009015 to 0.199 (30 samples) |  |  |  |  |  | schematic (lna_bias, lna_det) |
| detpair_low | detpair.detpair_low_v | V |  | 0.2009 to 0.2258 (30 samples) |  |  |  |  |  | schematic (lna_bias, lna_det) |
| detpair_high | detpair.detpair_read_max_v | V |  | 0.4158 to 0.4331 (30 samples) |  |  |  |  |  | schematic (lna_bias, lna_det) |
| det_off | detoff.det_off_na | nA | 1.144545 | 0.0148783 | 2.366803 | 0.5103744 | 58.39483 | 61.94353 | 2.36678 | schematic (lna_det) |

Rows are the specification's (signoff/cinlna.limits.toml) and the project's own (signoff/cinlna.toml).
Netlist: core extracted = lna_cg and lna_nc from their layouts' extraction (capacitance only),
lna_bias, lna_det, lna_mux schematics with estimated wire loads, the inductors ind_q models; model =
the Verilog-A model fitted at the corner; logic = lna_ctrl (RTL, the flow's netlist, or that netlist in
the kit's cell transistors). (signoff's own netlist column says "schematic" for every row:
signoff/pending, signoff_netlist_label.) docs/datasheet.md gives every row with its limit, typical
and worst figure from the same run.

The same run (`.ci/run` on a fresh clone of 603ab3d, empty HOME, 8 cores: 1593 s of wall time,
159 CPU-minutes in all against a budget of 200; each bench's CPU time per corner in
docs/results.md; the circuit is 081ee0d's, whose run gave the same figures): lna_cg, lna_nc, lna_core SIGNOFF PASS; cinlna
SIGNOFF OPEN, every failure on signoff/pending; `make density` (the kit's current densities on
every DC route, with the run's op currents) clean. Spec: 37 of 42 rows met at every corner and
mismatch sample, every row of the specification among them (NF 5.27 dB at ss_bcs_hot against
5.5; the test-mode rows on the tester's timeline: errors 0.00-0.43 dB against 1.5 dB); missed,
the project's own rows saturation (Vds - Vdsat of the aux stack, -50 to -7 mV at five corners
against 50 mV; docs/failures.md, 70), testmode_din_2g4/_4g (din's difference 0.68-0.99 mV
against 1 mV at ss_hot (4 GHz), ss_bcs_hot, ff_hot_hi, ff_hot_lo) and testmode_drift_2g4/_4g (the
held zero's drift 0.14-0.47 dB against the 0.1 dB budget at ff_hot_lo and ff_hot_hi)
(docs/failures.md, 64 and 67). The suppression of M1's channel noise, restored by the ratio gmc
R1 = gma Rs (docs/failures.md, 69): 5.72-6.58 dB at 2.4 GHz, 11.3-12.6 dB at 4 GHz, 9.5-10.4 dB
at 5 GHz (row at 5.5 dB). Faults 5 of 6 caught: the circuit faults (Mn's replica: suppression
1.88-2.89 dB; R1 drawn 6.5 um long in schematic and layout: 4.28-4.91 dB), the logic faults
(the shift reversed; lp taken from b4: ctrl_failures) and the model fault of the fit (the cubic's factor, p1db_model_match 1.35-1.62
dB); the combiner fault gives no value at some corners, which signoff does not count
(signoff/pending; docs/failures.md, 58).

| figure (tt, same run) | value | bench |
|---|---|---|
| supply current, test mode off | 5.87 mA (7.04 mW) | ac op point |
| M1 / combiner current | 2.07 / 1.14 mA | ac op point |
| C at rfin, Miller and pad included | 849 / 781 / 729 fF at 2.4 / 4 / 5 GHz | ac |
| Rin at 4 GHz | 51.9 ohm | ac |
| A1 = v(d)/v(rfin), 2.4 / 4 / 5 GHz | 4.25 at -20.5 deg / 3.74 at -31.2 deg / 3.45 at -35.5 deg | core_ac (signoff/lna_core.toml) |
| gain at 2.4 / 4 GHz (AC) | 18.26 / 18.03 dB | testmode's ac deck |
| test-mode gain, 2.4 / 4 GHz, on the tester's timeline | 18.19 / 17.79 dB | testmode |
| din difference, -45 to -35 dBm | 1.33 mV (2.4 GHz), 1.18 mV (4 GHz) | testmode |

![gain and S11 at tt](docs/ac_tt.png) ![NF at tt](docs/nf_tt.png)

## Commands

    make              # netlists, layouts, lna_ctrl, every bench at tt (signoff sim), their results
                      # table and plots in build/make/ (docs/ keeps the sign-off run's figures)
    make test         # known-answer tests, layout/rules.py on the drawn cells, then `signoff run` of
                      # lna_cg, lna_nc, lna_core and cinlna (every corner, 30 mismatch samples, faults),
                      # then make density on that run
    make datasheet    # docs/datasheet.md's rows table and docs/ds_*.png from a sign-off run (RUN=folder)
    make touchstone   # docs/sparams/cinlna_CORNER.s2p and cinlna_lp_CORNER.s2p (both modes) from a
                      # sign-off run's stab bench (RUN=folder)
    make layout       # build/layout/lna_cg.gds, lna_nc.gds, lna_core.gds (never committed)
    make rules        # the specification's latch-up and wide-line spacing rules on the three layouts
    make density      # the kit's current densities on each leaf's DC routes, with the op currents of a
                      # sign-off run's ac bench (AC_RUN=folder, default build/signoff/cinlna/spec/ac)
    make pictures     # the schematics' and layouts' pictures in docs/
    make noise-shares # the largest noise contributors at tt, on the schematic (they name devices)
    make model-records # records on the model too long for CI: IIP3, a fine P1dB sweep, NF against frequency
    make flow         # lna_ctrl through the kit's OpenROAD flow (build/flow); make gl-netlist renews flow/lna_ctrl.gl.v
    bash benches/crossings.sh [CORES] [BENCH ...]   # the corner crossings, docs/corners.md
    python3 python/cinlna/tester.py gain READINGS.csv --sense falling   # a tester's log to gain

`make test` is what CI (`.ci/run`) calls.

## Tools the project needs

- `signoff`, the project's sign-off command: `signoff run signoff/cinlna.toml` judges every row
  of the specification at every corner on the extracted core; `signoff run signoff/lna_cg.toml`,
  `lna_nc.toml` and `lna_core.toml` judge the drawn cells (DRC, LVS, extraction, one row each).
  Only a last line of `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that everything still
  failing is on the open list, `signoff/pending`.
- ngspice 45 with the IHP SG13G2 models under `PDK_ROOT`, xschem, KLayout with the kit's PCells
  (the layout scripts), Magic and Netgen (through signoff), Icarus Verilog (lna_ctrl's bench, RTL
  and gate level, and its d_cosim in the test-mode bench), Verilator and Yosys (lna_ctrl's lint and
  synthesis), OpenROAD-flow-scripts at $FLOW_HOME with the ihp-sg13g2 platform (the flow bench),
  OpenVAF (the model bench compiles model/lna_model.va to OSDI for ngspice), ImageMagick's
  `convert` for the pictures (`make pictures`).
- Python 3.11 or later (report.py, datasheet.py and corners.py read TOML with the standard
  tomllib) and these packages:
  numpy and matplotlib for `make` (the benches' measurement, fit and tester scripts in
  python/cinlna import numpy; report.py and datasheet.py plot with matplotlib); pytest and the
  klayout package as well for `make test` (the known-answer tests in tests/, layout/rules.py).
  Install them with `python3 -m pip install numpy matplotlib pytest klayout`, as `.ci/run` does.
  The layout scripts themselves run inside the KLayout application (`klayout -zz`).

## Documents

- `docs/datasheet.md`: the datasheet: pins, conditions, every row with its limit, typical and worst
  figure marked model, extracted or logic with its run, the main curves, the serial port, the
  production test procedure and the reading accuracy.
- `docs/review.md`: the findings of the design reviews (F1-F12, P1, R1-R6, G1-G5, T1-T13), each with
  the run that shows it closed, or open with the reason.
- `docs/layout.md`: floorplan, the core's shared edge, MIM bottom plates, wire loads of the
  schematic cells, the wiring budget and the extracted wiring against it.
- `docs/corners.md`: the corner crossings, bench by crossing.
- `docs/lp_budget.md`: the low-power mode's noise and gain budget (current ratio against NF, gain, S11, K and power at tt and ss_bcs_hot), from which lp's ratio is chosen.
- `docs/lna_cg.md`: lna_cg as drawn, its own figures.
- `docs/failures.md`: each design failure met, with cause and fix.
- `signoff/pending`: every row not met yet, with its best figure, and every part of the
  specification not built yet.

The README and the docs cite the project's design documents, which are kept outside this
repository, by title and section: the specification (its rows and limits are the locked file
signoff/cinlna.limits.toml), the architecture, the design review (its findings by letter and
number, F1 to T13; docs/review.md gives what answers each) and the kit and tool notes.
