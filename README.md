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

Figures from `signoff run signoff/cinlna.toml (make test in .ci/run, fresh clone)` at commit 4f5001f, one column a corner (worst value there; mismatch rows: the range of their samples).

| row | bench.figure | unit | tt | ss_cold | ss_hot | ff_cold | ff_hot_lo | ff_hot_hi | ss_bcs_hot | netlist |
|---|---|---|---|---|---|---|---|---|---|---|
| s11 | ac.s11_max_db | dB | -9.4383 | -9.7014 | -9.6793 | -8.7572 | -9.3452 | -9.2391 | -9.8078 | core extracted |
| gain | ac.gain_min_db | dB | 14.3931 | 13.941 | 12.3369 | 16.0988 | 12.9499 | 14.3632 | 11.729 | core extracted |
| nf | noise.nf_max_db | dB | 4.0207 | 3.4108 | 4.9738 | 3.1864 | 4.9746 | 4.6101 | 5.4485 | core extracted |
| mc_gain | ac.gain_4g_db | dB |  | 14.92 to 15.97 (30 samples) |  |  |  |  |  | core extracted |
| mc_nf | noise.nf_4g_db | dB |  | 3.041 to 3.271 (30 samples) |  |  |  |  |  | core extracted |
| power | power.power_mw | mW | 7.5118512 |  |  |  |  |  |  | core extracted |
| testmode_2g4 | testmode.err_2g4_db | dB | 0.1597 | 0.1948 | 0.1993 | 0.1032 | 0.1505 | 0.1523 | 0.1492 | core extracted |
| testmode_4g | testmode.err_4g_db | dB | 0.2355 | 0.2466 | 0.245 | 0.2126 | 0.2187 | 0.2241 | 0.2109 | core extracted |
| stability_k | stab.k_min |  | 4.20947 | 4.19673 | 4.61089 | 3.9221 | 4.58356 | 4.25014 | 5.2024 | core extracted |
| stability_delta | stab.delta_max |  | 0.318569 | 0.33753 | 0.355992 | 0.284432 | 0.314511 | 0.297825 | 0.334398 | core extracted |
| nf_typical | noise.nf_max_db | dB | 4.0207 |  |  |  |  |  |  | core extracted |
| p1db_schematic | p1db.p1db_sch_dbm | dBm | -12.6736 | -14.5387 | -13.4519 | -12.6235 | -13.312 | -12.6586 | -12.4664 | core extracted |
| testmode_settle | testmode.settle_uv | uV | 0.0688 | 0.0645 | 0.0641 | 0.0725 | 0.0394 | 0.0596 | 0.0324 | core extracted |
| cancellation | feedcut.nf_rise_min_db | dB | 2.8408 | 2.7948 | 3.4884 | 2.2791 | 3.2322 | 2.9091 | 3.4239 | core extracted |
| suppression | feedcut.supp_min_db | dB | 4.1792 | 4.1604 | 4.0251 | 4.2957 | 4.1062 | 4.1546 | 3.9903 | core extracted |
| ctrl_failures | ctrl.failures |  | 0.0 |  |  |  |  |  |  | configured |
| ctrl_lint | ctrl.lint_warnings |  | 0.0 |  |  |  |  |  |  | configured |
| powerup_op | powerup.powerup_dev_pct | % | 0.0013235452283 | 3.101617283e-05 | 0.001103684917 | 0.00047681096309 | 0.013056696621 | 0.010503093622 | 0.0011346463177 | core extracted |
| powerup_vbd | powerup.vbd_settle_ns | ns | 21.051875274 | 29.047835691 | 28.153631973 | 16.030840955 | 18.401634092 | 17.323743014 | 23.265867025 | core extracted |
| detpair | detpair.detpair_err_db | dB |  | 0.008807 to 0.6028 (30 samples) |  |  |  |  |  | core extracted |

Rows are the specification's (signoff/cinlna.limits.toml) and the project's own
(signoff/cinlna.toml: p1db_schematic, testmode_settle, cancellation, suppression, powerup_op,
powerup_vbd, detpair, ctrl_*). Every transistor row ran with lna_cg and lna_nc simulated from
their extraction (capacitance only; [[cell]] entries with their layouts in signoff/cinlna.toml);
lna_bias, lna_det and lna_mux are schematics with estimated wire loads, the inductors ind_q
models. (signoff's spec/values.csv writes "schematic" in its netlist column for every row; its
run log names only lna_bias, lna_det and lna_mux as schematics: signoff/pending,
signoff_netlist_label.) The same run: lna_cg, lna_nc and lna_core SIGNOFF PASS (DRC clean, LVS
match, their rows rin, aux_gain, core_gain met, lna_cg's layout fault caught by lvs); cinlna's
only failures were the model's two rows (not built) and a pending row for the stretch row
nf_typical, which signoff refuses because a stretch row gates nothing: that row now stands in
signoff/pending under a project key, so the verdict of the same figures is SIGNOFF OPEN. The
circuit fault (Mn's replica in lna_bias) was caught by the suppression row. Wall time of the
four sign-off runs: 3735 s on 8 cores (62 min 51 s for .ci/run), over the 25 minute target: the
test-mode transients on the extracted core take ~55 CPU minutes a corner (docs/failures.md, 40).

The model's rows (p1db, model_gain, p1db_stretch) have no bench yet and stand on the open list.
The stretch row nf_typical is missed by 0.02 dB (4.02 dB at tt; 3.95 dB on the schematic).

| figure | value | bench, corner |
|---|---|---|
| supply current, test mode off | 6.26 mA (7.51 mW, over the 6 mW budget, inside the 10 mW row) | ac and power, tt |
| M1 / combiner current | 2.12 / 1.84 mA | ac op point, tt (op_i_m1_ma, op_i_mc_ma) |
| C at rfin, Miller and pad included | 970 / 800 / 736 fF at 2.4 / 4 / 5 GHz | ac, tt (cin_*_ff) |
| Rin at 4 GHz | 42.6 ohm | ac, tt |
| gain at 2.4 / 4 GHz | 18.57 / 15.98 dB | testmode's ac deck, tt |
| test-mode gain, 2.4 / 4 GHz | 18.41 / 15.75 dB | testmode, tt |
| din difference, -44 to -34 dBm | 1.17 mV (2.4 GHz), 1.11 mV (4 GHz) | testmode, tt |
| core area | 13,656 um2 | lna_core.area_um2 |
| extracted wiring | lna_cg 62.7, lna_nc 335.9, lna_core 397.8 fF | the three analog runs (CELL.wiring_fF) |

The figures in this second table come from `signoff sim` runs at the same design (commit
4f5001f's circuit), tt: ac and testmode (`signoff sim signoff/cinlna.toml testmode --corner tt
--samples 0`), and the analog configurations' runs.

![gain and S11 at tt](docs/ac_tt.png) ![NF at tt](docs/nf_tt.png)

## Commands

    make              # netlists, layouts, lna_ctrl, every bench at tt, results table and plots in docs/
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
  OpenVAF (the model bench compiles model/lna_model.va to OSDI for ngspice), Python 3
  with numpy, pytest, matplotlib and klayout (`.ci/run` installs them), ImageMagick for the
  pictures.

## Documents

- `docs/datasheet.md`: the datasheet: pins, conditions, every row with its limit, typical and worst
  figure marked model, extracted or logic with its run, the main curves, the serial port, the
  production test procedure and the reading accuracy.
- `docs/review.md`: every finding of the design reviews (F1-F12, P1, R1-R6, G1-G5), each with
  the run that shows it closed, or open with the reason.
- `docs/layout.md`: floorplan, the core's shared edge, MIM bottom plates, wire loads of the
  schematic cells, the wiring budget and the extracted wiring against it.
- `docs/corners.md`: the corner crossings, bench by crossing.
- `docs/lna_cg.md`: lna_cg as drawn, its own figures.
- `docs/failures.md`: each design failure met, with cause and fix.
- `signoff/pending`: every row not met yet, with its best figure, and every part of the
  specification not built yet.
