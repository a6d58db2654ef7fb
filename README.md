# cinlna-sg13

A 2.4-5 GHz noise-cancelling low-noise amplifier, hard IP on IHP SG13G2 (sg13_lv MOS, rppd,
cap_cmim) at 1.2 V (1.08-1.32 V, -40 to 85 C), for a low-power multi-standard IoT receiver. It
takes the 50 ohm pad, gives 10 dB or more of voltage gain into the on-chip mixer's input device,
and has a DC-only test mode with which a production tester screens the gain from two detector
readings at two tone levels.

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
 lna_bias: iref (50 uA) -> vbcg vbn vbnc vbpc vbc, vbd (0 when det_en = 0)
 lna_ctrl (SystemVerilog): serial port rst_n, csb, sck, sdi -> det_en, s[3:0]
```

| cell | what | source | drawn |
|---|---|---|---|
| lna_cg | M1, R1, gate decoupling Cg | xschem/lna_cg.sch | layout/lna_cg.py, 55.5 x 65.5 um |
| lna_nc | aux pair Mn-Mnc-Mpc-Mp, combiner Mc, Cc_n Cc_p Cc_c Cx, Rf Rb_n Rb_c, RL | xschem/lna_nc.sch | layout/lna_nc.py, 132.6 x 72.6 um |
| lna_bias | replica bias from iref, detector bias gated by det_en | xschem/lna_bias.sch | schematic, estimated wire loads |
| lna_det | square-law envelope detector, zeroed when det_en rises, used twice as the matched pair | xschem/lna_det.sch | schematic, estimated wire loads |
| lna_mux | four transmission gates to the test pin | xschem/lna_mux.sch | schematic, estimated wire loads |
| lna_core | lna_cg and lna_nc abutted | spice/lna_core.spice | layout/lna_core.py, 188.1 x 72.6 um |
| lna_top | the whole LNA; top-level wire loads in spice/lna_wires.spice | spice/lna_top.spice | not drawn |
| ind_q | inductor model, series R for Q 8 (Ls) or 6 (LL) at 3.5 GHz, off the core | spice/ind_q.spice | model |
| lna_ctrl | 3-wire serial control port (8-bit word, MSB first) and the test-mode decode | rtl/lna_ctrl.sv | OpenROAD flow (flow/), 67 cells; gate-level netlist flow/lna_ctrl.gl.v (generated, `make gl-netlist`) |
| lna_model | behavioural model of the signal path: admittances, poles and zeros, cubic, input noise | model/lna_model.va | fitted per corner by python/cinlna/fit.py from block benches (benches/model.sh) |

![lna_cg](docs/lna_cg_sch.png)
![lna_nc](docs/lna_nc_sch.png)

## Layout

The drawn core, lna_cg (west) and lna_nc (east) abutted: 188.1 x 72.6 um, 13,656 um2 (0.0137
mm2), from `signoff run signoff/lna_core.toml` (lna_core.area_um2). Its MIMs (2.4, 2.3, 1.0, 1.0
and 0.3 pF) take most of it. docs/layout.md holds the floorplan, the shared edge, where each
MIM's bottom plate goes, and the extracted wiring per net against its budget.

![the core as drawn](docs/lna_core_layout.png)

## Results

Figures from `signoff run signoff/cinlna.toml (make test in .ci/run, fresh clone)` at commit 33da31c, one column a corner (worst value there; mismatch rows: the range of their samples).

| row | bench.figure | unit | tt | ss_cold | ss_hot | ff_cold | ff_hot_lo | ff_hot_hi | ss_bcs_hot | netlist |
|---|---|---|---|---|---|---|---|---|---|---|
| s11 | ac.s11_max_db | dB | -9.4366 | -9.4602 | -9.1978 | -9.35 | -9.3499 | -9.5192 | -9.5415 | core extracted |
| gain | ac.gain_min_db | dB | 15.1613 | 14.6887 | 13.0341 | 16.9723 | 13.7133 | 15.125 | 12.5917 | core extracted |
| nf | noise.nf_max_db | dB | 3.8991 | 3.3022 | 4.8421 | 3.095 | 4.8359 | 4.4954 | 5.2923 | core extracted |
| p1db | model.p1db_dbm | dBm | -13.8386 | -15.2705 | -14.3042 | -13.6205 | -14.2939 | -13.5741 | -12.9553 | model |
| mc_gain | ac.gain_4g_db | dB |  | 15.72 to 16.85 (30 samples) |  |  |  |  |  | core extracted |
| mc_nf | noise.nf_4g_db | dB |  | 2.955 to 3.178 (30 samples) |  |  |  |  |  | core extracted |
| power | power.power_mw | mW | 7.5118092 |  |  |  |  |  |  | core extracted |
| testmode_2g4 | testmode.err_2g4_db | dB | 0.1441 | 0.2967 | 0.09 | 0.4427 | 0.391 | 0.022 | 0.0938 | core extracted |
| testmode_4g | testmode.err_4g_db | dB | 0.2641 | 0.2424 | 0.1874 | 0.2042 | 0.1667 | 0.1124 | 0.2315 | core extracted |
| stability_k | stab.k_min |  | 6.16524 | 5.9664 | 6.32274 | 6.09839 | 6.65345 | 6.23237 | 7.42496 | core extracted |
| stability_delta | stab.delta_max |  | 0.389302 | 0.406168 | 0.418779 | 0.36097 | 0.383579 | 0.368914 | 0.399204 | core extracted |
| model_gain | model.gain_err_4g_db | dB | 0.0019 | 0.0023 | 0.0013 | 0.0026 | 0.0004 | 0.0003 | 0.0019 | model |
| nf_typical | noise.nf_max_db | dB | 3.8991 |  |  |  |  |  |  | core extracted |
| p1db_stretch | model.p1db_dbm | dBm | -13.8386 | -15.2705 | -14.3042 | -13.6205 | -14.2939 | -13.5741 | -12.9553 | model |
| p1db_transistors | model.p1db_tr_dbm | dBm | -13.9662 | -15.4508 | -14.4972 | -13.8064 | -14.5972 | -13.9887 | -13.0913 | core extracted |
| p1db_model_match | model.p1db_diff_db | dB | 0.1276 | 0.1803 | 0.193 | 0.1859 | 0.3033 | 0.4146 | 0.1359 | model |
| testmode_settle | testmode.settle_uv | uV | 0.2294 | 0.9827 | 0.1884 | 3.2165 | 0.9849 | 0.4928 | 1.4332 | core extracted |
| testmode_drive | testmode.dout_drive |  | 0.3649 | 0.4871 | 0.2904 | 0.4473 | 0.2475 | 0.2699 | 0.2414 | core extracted |
| testmode_din_2g4 | testmode.din_diff_2g4_mv | mV | 1.2064 | 1.8543 | 1.0213 | 1.5006 | 0.7078 | 0.7725 | 0.7878 | core extracted |
| testmode_din_4g | testmode.din_diff_4g_mv | mV | 1.1264 | 1.7253 | 0.947 | 1.3036 | 0.6614 | 0.7048 | 0.7557 | core extracted |
| testmode_drift_2g4 | testmode.drift_2g4_db | dB | 0.0324 | 0.0124 | 0.0301 | 0.0321 | 0.5208 | 0.236 | 0.0642 | hold part: schematic (lna_bias, lna_det) |
| testmode_drift_4g | testmode.drift_4g_db | dB | 0.1041 | 0.0002 | 0.0328 | 0.0834 | 0.3938 | 0.1299 | 0.0137 | hold part: schematic (lna_bias, lna_det) |
| cancellation | feedcut.nf_rise_min_db | dB | 2.9927 | 2.9424 | 3.6688 | 2.404 | 3.3926 | 3.0542 | 3.6249 | core extracted |
| suppression | feedcut.supp_min_db | dB | 4.346 | 4.2316 | 4.1175 | 4.6322 | 4.46 | 4.4765 | 4.2503 | core extracted |
| ctrl_failures | ctrl.failures |  | 0.0 |  |  |  |  |  |  | logic |
| ctrl_lint | ctrl.lint_warnings |  | 0.0 |  |  |  |  |  |  | logic |
| ctrl_gl_failures | ctrl.gl_failures |  | 0.0 |  |  |  |  |  |  | logic |
| ctrl_spice | ctrl_spice.spice_failures |  | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | logic (cells' transistors) |
| flow_route | flow.route_violations |  | 0.0 |  |  |  |  |  |  | logic |
| flow_drc | flow.drc_violations |  | 0.0 |  |  |  |  |  |  | logic |
| flow_setup_slow | flow.setup_slack_slow_ns | ns | 8.0004 |  |  |  |  |  |  | logic |
| flow_hold_slow | flow.hold_slack_slow_ns | ns | 0.3194 |  |  |  |  |  |  | logic |
| flow_setup_fast | flow.setup_slack_fast_ns | ns | 8.0063 |  |  |  |  |  |  | logic |
| flow_hold_fast | flow.hold_slack_fast_ns | ns | 0.1337 |  |  |  |  |  |  | logic |
| flow_sdc | flow.sdc_issues |  | 0.0 |  |  |  |  |  |  | logic |
| flow_electrical | flow.electrical_violations |  | 0.0 |  |  |  |  |  |  | logic |
| flow_netlist | flow.gl_netlist_diff_lines |  | 0.0 |  |  |  |  |  |  | logic |
| powerup_op | powerup.powerup_dev_pct | % | 0.001291867145 | 4.337964532e-05 | 0.0010286876067 | 0.00047585615623 | 0.015844092407 | 0.012335125124 | 0.001060876 | core extracted |
| powerup_vbd | powerup.vbd_settle_ns | ns | 21.202980799 | 28.718375558 | 28.102763737 | 16.099916844 | 18.150052172 | 16.756824183 | 23.344483698 | core extracted |
| detpair | detpair.detpair_err_db | dB |  | 0.009015 to 0.1993 (30 samples) |  |  |  |  |  | schematic (lna_bias, lna_det) |
| detpair_low | detpair.detpair_low_v | V |  | 0.2009 to 0.2258 (30 samples) |  |  |  |  |  | schematic (lna_bias, lna_det) |
| detpair_high | detpair.detpair_read_max_v | V |  | 0.4158 to 0.4331 (30 samples) |  |  |  |  |  | schematic (lna_bias, lna_det) |
| det_off | detoff.det_off_na | nA | 1.144546 | 0.01487986 | 2.366805 | 0.5103742 | 58.39482 | 61.94353 | 2.366783 | schematic (lna_det) |

Rows are the specification's (signoff/cinlna.limits.toml) and the project's own (signoff/cinlna.toml).
Netlist: core extracted = lna_cg and lna_nc from their layouts' extraction (capacitance only),
lna_bias, lna_det, lna_mux schematics with estimated wire loads, the inductors ind_q models; model =
the Verilog-A model fitted at the corner; logic = lna_ctrl (RTL, the flow's netlist, or that netlist in
the kit's cell transistors). (signoff's own netlist column says "schematic" for every row:
signoff/pending, signoff_netlist_label.) docs/datasheet.md gives every row with its limit, typical
and worst figure from the same run.

The same run (`.ci/run` on a fresh clone of 33da31c, empty HOME, 8 cores: 1431 s of wall time,
158 CPU-minutes in all against a budget of 200; each bench's CPU time per corner in
docs/results.md): lna_cg, lna_nc, lna_core SIGNOFF PASS; cinlna SIGNOFF OPEN, every failure on
signoff/pending. Spec: 37 of 41 rows met at every corner and mismatch sample, every row of the
specification among them (the test-mode rows on the tester's timeline: errors 0.02-0.44 dB against
1.5 dB); missed, the project's own rows testmode_din_2g4/_4g (din's difference 0.66-0.95 mV
against 1 mV at ss_hot (4 GHz), ss_bcs_hot, ff_hot_hi, ff_hot_lo) and testmode_drift_2g4/_4g (the
held zero's drift 0.13-0.52 dB against the 0.1 dB budget at ff_hot_lo, ff_hot_hi and, at 4 GHz,
0.104 dB at tt) (docs/failures.md, 64 and 67). Faults 3 of 4 caught: the circuit fault (Mn's
replica, suppression), the logic fault (ctrl_failures) and the model fault of the fit (the cubic's
factor, p1db_model_match 1.34-1.64 dB); the combiner fault gives no value at three corners, which
signoff does not count (signoff/pending; docs/failures.md, 58).

| figure (tt, same run) | value | bench |
|---|---|---|
| supply current, test mode off | 6.26 mA | ac op point |
| M1 / combiner current | 2.12 / 1.84 mA | ac op point |
| C at rfin, Miller and pad included | 841 / 759 / 725 fF at 2.4 / 4 / 5 GHz | ac |
| Rin at 4 GHz | 48.9 ohm | ac |
| gain at 2.4 / 4 GHz (AC) | 19.77 / 16.88 dB | testmode's ac deck |
| test-mode gain, 2.4 / 4 GHz, on the tester's timeline | 19.62 / 16.62 dB | testmode |
| din difference, -45 to -35 dBm | 1.21 mV (2.4 GHz), 1.13 mV (4 GHz) | testmode |

![gain and S11 at tt](docs/ac_tt.png) ![NF at tt](docs/nf_tt.png)

## Commands

    make              # netlists, layouts, lna_ctrl, every bench at tt (signoff sim), their results
                      # table and plots in build/make/ (docs/ keeps the sign-off run's figures)
    make test         # known-answer tests, layout/rules.py on the drawn cells, then `signoff run` of
                      # lna_cg, lna_nc, lna_core and cinlna (every corner, 30 mismatch samples, faults)
    make datasheet    # docs/datasheet.md's rows table and docs/ds_*.png from a sign-off run (RUN=folder)
    make layout       # build/layout/lna_cg.gds, lna_nc.gds, lna_core.gds (never committed)
    make rules        # the specification's latch-up and wide-line spacing rules on the three layouts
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
- `docs/lna_cg.md`: lna_cg as drawn, its own figures.
- `docs/failures.md`: each design failure met, with cause and fix.
- `signoff/pending`: every row not met yet, with its best figure, and every part of the
  specification not built yet.

The README and the docs cite the project's design documents, which are kept outside this
repository, by title and section: the specification (its rows and limits are the locked file
signoff/cinlna.limits.toml), the architecture, the design review (its findings by letter and
number, F1 to T13; docs/review.md gives what answers each) and the kit and tool notes.
