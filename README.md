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
 lna_ctrl (SystemVerilog): test_en, sel[1:0] -> det_en, s[3:0]
```

| cell | what | source | drawn |
|---|---|---|---|
| lna_cg | M1, R1, gate decoupling Cg | xschem/lna_cg.sch | layout/lna_cg.py, 55.5 x 65.5 um |
| lna_nc | aux pair Mn-Mnc-Mpc-Mp, combiner Mc, Cc_n Cc_p Cc_c Cx, Rf Rb_n Rb_c, RL | xschem/lna_nc.sch | layout/lna_nc.py, 132.6 x 72.6 um |
| lna_bias | replica bias from iref, detector bias gated by det_en | xschem/lna_bias.sch (written by xschem/draft_cells.py) | schematic, estimated wire loads |
| lna_det | square-law envelope detector, used twice as the matched pair | xschem/lna_det.sch | schematic, estimated wire loads |
| lna_mux | four transmission gates to the test pin | xschem/lna_mux.sch | schematic, estimated wire loads |
| lna_core | lna_cg and lna_nc abutted | spice/lna_core.spice | layout/lna_core.py, 188.1 x 72.6 um |
| lna_top | the whole LNA; top-level wire loads in spice/lna_wires.spice | spice/lna_top.spice | not drawn |
| ind_q | inductor model, series R for Q 8 (Ls) or 6 (LL) at 3.5 GHz, off the core | spice/ind_q.spice | model |
| lna_ctrl | test-mode decode | rtl/lna_ctrl.sv | logic |

![lna_cg](docs/lna_cg_sch.png)
![lna_nc](docs/lna_nc_sch.png)

## Layout

The drawn core, lna_cg (west) and lna_nc (east) abutted: 188.1 x 72.6 um, 13,656 um2 (0.0137
mm2), from `signoff run signoff/lna_core.toml` (lna_core.area_um2). Its MIMs (2.4, 2.3, 1.0, 1.0
and 0.3 pF) take most of it. docs/layout.md holds the floorplan, the shared edge, where each
MIM's bottom plate goes, and the extracted wiring per net against its budget.

![the core as drawn](docs/lna_core_layout.png)

## Results

Figures from `signoff run signoff/cinlna.toml (make test in .ci/run, fresh clone)` at commit 4465980, one column a corner (worst value there; mismatch rows: the range of their samples).

| row | bench.figure | unit | tt | ss_cold | ss_hot | ff_cold | ff_hot_lo | ff_hot_hi | netlist |
|---|---|---|---|---|---|---|---|---|---|
| s11 | ac.s11_max_db | dB | -9.6443 | -9.9894 | -10.2092 | -8.6718 | -9.5316 | -9.3297 | schematic |
| gain | ac.gain_min_db | dB | 16.5056 | 16.0414 | 14.5501 | 17.9459 | 14.7295 | 16.3365 | schematic |
| nf | noise.nf_max_db | dB | 3.953 | 3.3367 | 4.8039 | 3.157 | 4.9392 | 4.5773 | schematic |
| mc_gain | ac.gain_4g_db | dB |  | 16.76 to 17.97 (30 samples) |  |  |  |  | schematic |
| mc_nf | noise.nf_4g_db | dB |  | 2.824 to 3.085 (30 samples) |  |  |  |  | schematic |
| power | power.power_mw | mW | 7.6993632 |  |  |  |  |  | schematic |
| testmode_2g4 | testmode.err_2g4_db | dB | 0.0304 | 0.0103 | 0.0156 | 0.1172 | 0.0122 | 0.0111 | schematic |
| testmode_4g | testmode.err_4g_db | dB | 0.2321 | 0.2504 | 0.2704 | 0.158 | 0.2346 | 0.2348 | schematic |
| stability_k | stab.k_min |  | 4.41366 | 4.54769 | 5.01894 | 4.03146 | 4.84298 | 4.38273 | schematic |
| stability_delta | stab.delta_max |  | 0.302143 | 0.314252 | 0.318587 | 0.283387 | 0.285376 | 0.28596 | schematic |
| nf_typical | noise.nf_max_db | dB | 3.953 |  |  |  |  |  | schematic |
| p1db_schematic | p1db.p1db_sch_dbm | dBm | -14.6981 | -16.8449 | -15.5481 | -14.5754 | -14.7201 | -14.4264 | schematic |
| testmode_settle | testmode.settle_uv | uV | 0.0759 | 0.0555 | 0.6188 | 1.9177 | 1.4861 | 3.0437 | schematic |
| cancellation | feedcut.nf_rise_min_db | dB | 3.2659 | 3.1168 | 3.8129 | 2.6945 | 3.6561 | 3.3663 | schematic |
| ctrl_failures | ctrl.failures |  | 0.0 |  |  |  |  |  | configured |
| ctrl_lint | ctrl.lint_warnings |  | 0.0 |  |  |  |  |  | configured |

Rows are the specification's (signoff/cinlna.limits.toml) and the project's own
(signoff/cinlna.toml: p1db_schematic, testmode_settle, cancellation, ctrl_*). Every figure is on the
schematic netlists; the layout is not drawn yet. The model's rows (p1db, model_gain, p1db_stretch)
have no bench yet and stand on the open list, signoff/pending. The run's verdict: SIGNOFF OPEN.

Other figures of the same run, read from its logs (bench, corner):

| figure | value | bench, corner |
|---|---|---|
| supply current, test mode off | 6.42 mA (7.70 mW, over the 6 mW budget, inside the 10 mW row) | ac and power, tt |
| M1 / combiner current | 2.12 / 1.34 mA (the aux pair and the bias take the other 2.95 mA) | ac op point, tt (op_i_m1_ma, op_i_mc_ma: the chokes' currents) |
| C at rfin, Miller and pad included | 909 / 783 / 722 fF at 2.4 / 4 / 5 GHz | ac, tt |
| Rin at 4 GHz | 44.6 ohm | ac, tt |
| gain at 2.4 / 4 / 5 GHz | 19.19 / 17.60 / 16.51 dB | ac, tt |
| NF with the aux feed cut, worst | 7.69 dB at tt (3.95 dB with it) | feedcut, tt |
| test-mode gain against AC gain, 2.4 / 4 GHz | 19.22 against 19.19 dB / 17.37 against 17.60 dB | testmode, tt |
| din difference, -44 to -34 dBm | 1.11 mV (2.4 GHz), 1.05 mV (4 GHz) | testmode, tt |
| schematic input P1dB at 4 GHz | -14.7 dBm | p1db, tt |
| sign-off run's wall time | 228 s on 8 cores | `make test` in .ci/run, fresh clone, all corners |

![gain and S11 at tt](docs/ac_tt.png) ![NF at tt](docs/nf_tt.png)

## Commands

    make              # netlists, layouts, lna_ctrl, every bench at tt, results table and plots in docs/
    make test         # known-answer tests, layout/rules.py on the drawn cells, then `signoff run` of
                      # lna_cg, lna_nc, lna_core and cinlna (every corner, 30 mismatch samples, faults)
    make layout       # build/layout/lna_cg.gds, lna_nc.gds, lna_core.gds (never committed)
    make rules        # the specification's latch-up and wide-line spacing rules on the three layouts
    make pictures     # the schematics' and layouts' pictures in docs/
    make noise-shares # the largest noise contributors at tt, on the schematic (they name devices)
    bash benches/crossings.sh [CORES] [BENCH ...]   # the corner crossings, docs/corners.md

`make test` is what CI (`.ci/run`) calls.

## Tools the project needs

- `signoff`, the project's sign-off command: `signoff run signoff/cinlna.toml` judges every row
  of the specification at every corner on the extracted core; `signoff run signoff/lna_cg.toml`,
  `lna_nc.toml` and `lna_core.toml` judge the drawn cells (DRC, LVS, extraction, one row each).
  Only a last line of `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that everything still
  failing is on the open list, `signoff/pending`.
- ngspice 45 with the IHP SG13G2 models under `PDK_ROOT`, xschem, KLayout with the kit's PCells
  (the layout scripts), Magic and Netgen (through signoff), Icarus Verilog (lna_ctrl and its
  d_cosim in the test-mode bench), Verilator and Yosys (lna_ctrl's lint and synthesis), Python 3
  with numpy, pytest, matplotlib and klayout (`.ci/run` installs them), ImageMagick for the
  pictures.

## Documents

- `docs/review.md`: every finding of the design reviews (F1-F12, P1, R1-R6, G1-G5), each with
  the run that shows it closed, or open with the reason.
- `docs/layout.md`: floorplan, the core's shared edge, MIM bottom plates, wire loads of the
  schematic cells, the wiring budget and the extracted wiring against it.
- `docs/corners.md`: the corner crossings, bench by crossing.
- `docs/lna_cg.md`: lna_cg as drawn, its own figures.
- `docs/failures.md`: each design failure met, with cause and fix.
- `signoff/pending`: every row not met yet, with its best figure, and every part of the
  specification not built yet.
