Figures from `signoff run signoff/cinlna.toml (make test in .ci/run, fresh clone)` at commit 603ab3d, one column a corner (worst value there; mismatch rows: the range of their samples).

| row | bench.figure | unit | tt | ss_cold | ss_hot | ff_cold | ff_hot_lo | ff_hot_hi | ss_bcs_hot | netlist |
|---|---|---|---|---|---|---|---|---|---|---|
| s11 | ac.s11_max_db | dB | -9.2582 | -9.2448 | -8.911 | -9.2725 | -9.2808 | -9.5189 | -9.405 | schematic |
| gain | ac.gain_min_db | dB | 16.7287 | 15.9052 | 14.3127 | 18.7772 | 15.4038 | 16.4991 | 14.4708 | schematic |
| nf | noise.nf_max_db | dB | 3.9101 | 3.3237 | 4.8487 | 3.0901 | 4.7812 | 4.4964 | 5.2748 | schematic |
| p1db | model.p1db_dbm | dBm | -15.5012 | -16.5701 | -15.6131 | -15.1905 | -15.5576 | -14.2078 | -14.9238 | schematic |
| mc_gain | ac.gain_4g_db | dB |  | 16.7 to 17.77 (30 samples) |  |  |  |  |  | schematic |
| mc_nf | noise.nf_4g_db | dB |  | 2.952 to 3.245 (30 samples) |  |  |  |  |  | schematic |
| power | power.power_mw | mW | 7.0424256 |  |  |  |  |  |  | schematic |
| testmode_2g4 | testmode.err_2g4_db | dB | 0.0725 | 0.1569 | 0.0018 | 0.3066 | 0.4298 | 0.1219 | 0.0532 | schematic |
| testmode_4g | testmode.err_4g_db | dB | 0.2471 | 0.1848 | 0.1191 | 0.1973 | 0.2279 | 0.0474 | 0.1286 | schematic |
| stability_k | stab.k_min |  | 4.67698 | 4.70271 | 5.00862 | 4.46951 | 4.63726 | 4.31647 | 5.52285 | schematic |
| stability_delta | stab.delta_max |  | 0.450096 | 0.455507 | 0.469142 | 0.430803 | 0.444735 | 0.42384 | 0.460945 | schematic |
| model_gain | model.gain_err_4g_db | dB | 0.0012 | 0.0001 | 0.0014 | 0.0023 | 0.001 | 0.0024 | 0.001 | schematic |
| nf_typical | noise.nf_max_db | dB | 3.9101 |  |  |  |  |  |  | schematic |
| p1db_stretch | model.p1db_dbm | dBm | -15.5012 | -16.5701 | -15.6131 | -15.1905 | -15.5576 | -14.2078 | -14.9238 | schematic |
| p1db_transistors | model.p1db_tr_dbm | dBm | -15.8474 | -16.8484 | -15.8981 | -15.5311 | -15.9644 | -14.5458 | -15.0725 | schematic |
| p1db_model_match | model.p1db_diff_db | dB | 0.3462 | 0.2782 | 0.285 | 0.3406 | 0.4068 | 0.338 | 0.1486 | schematic |
| testmode_settle | testmode.settle_uv | uV | 1.1962 | 0.5751 | 0.2196 | 0.3234 | 0.1698 | 0.0283 | 1.3121 | schematic |
| testmode_drive | testmode.dout_drive |  | 0.3251 | 0.4232 | 0.2553 | 0.4026 | 0.2237 | 0.2379 | 0.2127 | schematic |
| testmode_din_2g4 | testmode.din_diff_2g4_mv | mV | 1.3317 | 2.0267 | 1.1166 | 1.6575 | 0.7759 | 0.8394 | 0.8389 | schematic |
| testmode_din_4g | testmode.din_diff_4g_mv | mV | 1.1797 | 1.7903 | 0.9897 | 1.3663 | 0.6831 | 0.7171 | 0.7781 | schematic |
| testmode_drift_2g4 | testmode.drift_2g4_db | dB | 0.0293 | 0.0116 | 0.0269 | 0.0289 | 0.4736 | 0.2195 | 0.087 | schematic |
| testmode_drift_4g | testmode.drift_4g_db | dB | 0.0992 | 0.0 | 0.027 | 0.0806 | 0.3783 | 0.1388 | 0.0254 | schematic |
| cancellation | feedcut.nf_rise_min_db | dB | 4.6461 | 4.5651 | 5.597 | 3.7633 | 5.1485 | 4.6475 | 5.6582 | schematic |
| suppression | feedcut.supp_min_db | dB | 6.1087 | 5.8201 | 5.719 | 6.5034 | 6.275 | 6.1517 | 6.5781 | schematic |
| saturation | ac.vsat_min_mv | mV | 78.180874737 | -17.09423926 | -12.29781181 | 78.986920542 | -22.77014939 | -50.43327319 | -7.002747372 | schematic |
| ctrl_failures | ctrl.failures |  | 0.0 |  |  |  |  |  |  | configured |
| ctrl_lint | ctrl.lint_warnings |  | 0.0 |  |  |  |  |  |  | configured |
| ctrl_gl_failures | ctrl.gl_failures |  | 0.0 |  |  |  |  |  |  | configured |
| ctrl_spice | ctrl_spice.spice_failures |  | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | configured |
| flow_route | flow.route_violations |  | 0.0 |  |  |  |  |  |  | configured |
| flow_drc | flow.drc_violations |  | 0.0 |  |  |  |  |  |  | configured |
| flow_setup_slow | flow.setup_slack_slow_ns | ns | 7.9986 |  |  |  |  |  |  | configured |
| flow_hold_slow | flow.hold_slack_slow_ns | ns | 0.297 |  |  |  |  |  |  | configured |
| flow_setup_fast | flow.setup_slack_fast_ns | ns | 8.0053 |  |  |  |  |  |  | configured |
| flow_hold_fast | flow.hold_slack_fast_ns | ns | 0.125 |  |  |  |  |  |  | configured |
| flow_sdc | flow.sdc_issues |  | 0.0 |  |  |  |  |  |  | configured |
| flow_electrical | flow.electrical_violations |  | 0.0 |  |  |  |  |  |  | configured |
| flow_netlist | flow.gl_netlist_diff_lines |  | 0.0 |  |  |  |  |  |  | configured |
| powerup_op | powerup.powerup_dev_pct | % | 0.0012520332812 | 4.5688670358e-05 | 0.00098907855353 | 0.00046362974173 | 0.015023278257 | 0.011784714398 | 0.0010365680915 | schematic |
| powerup_vbd | powerup.vbd_settle_ns | ns | 21.883949616 | 28.719306546 | 28.10510842 | 16.097384392 | 18.190012187 | 16.855299045 | 23.346379797 | schematic |
| detpair | detpair.detpair_err_db | dB |  | 0.009015 to 0.199 (30 samples) |  |  |  |  |  | schematic |
| detpair_low | detpair.detpair_low_v | V |  | 0.2009 to 0.2258 (30 samples) |  |  |  |  |  | schematic |
| detpair_high | detpair.detpair_read_max_v | V |  | 0.4158 to 0.4331 (30 samples) |  |  |  |  |  | schematic |
| det_off | detoff.det_off_na | nA | 1.144545 | 0.0148783 | 2.366803 | 0.5103744 | 58.39483 | 61.94353 | 2.36678 | schematic |

## Time of the same run

CPU time is user + sys. Each bench's CPU time per corner is sampled from /proc while the run goes on (python/cinlna/cputime.py; each process's figure is short by less than the 0.25 s between samples); the totals are the shell's own.

signoff run wall time: 1502 s, CPU time (user + sys): 9401 s = 156 CPU-min (lna_cg lna_nc lna_core cinlna)

| configuration | bench | run folders | CPU-s in all | CPU-s per corner (mismatch samples summed) |
|---|---|---|---|---|
| cinlna | testmode | 7 | 4635 | ff_cold 710, ff_hot_hi 642, ff_hot_lo 656, ss_bcs_hot 651, ss_cold 661, ss_hot 646, tt 670 |
| cinlna | ctrl_spice | 7 | 1640 | ff_cold 175, ff_hot_hi 165, ff_hot_lo 173, ss_bcs_hot 162, ss_cold 625, ss_hot 174, tt 166 |
| cinlna | detpair | 30 | 654 | ss_cold samples 654 |
| cinlna | powerup | 7 | 431 | ff_cold 70, ff_hot_hi 61, ff_hot_lo 60, ss_bcs_hot 64, ss_cold 68, ss_hot 53, tt 55 |
| cinlna | model | 7 | 421 | ff_cold 66, ff_hot_hi 59, ff_hot_lo 57, ss_bcs_hot 62, ss_cold 62, ss_hot 55, tt 60 |
| cinlna | fault model_cubic_factor: model | 7 | 350 | ff_cold 45, ff_hot_hi 53, ff_hot_lo 48, ss_bcs_hot 52, ss_cold 52, ss_hot 47, tt 54 |
| cinlna | fault combiner_replica_wide: model | 7 | 349 | ff_cold 44, ff_hot_hi 50, ff_hot_lo 46, ss_bcs_hot 47, ss_cold 58, ss_hot 44, tt 60 |
| cinlna | ac | 37 | 142 | ff_cold 5, ff_hot_hi 3, ff_hot_lo 3, ss_bcs_hot 3, ss_cold 5, ss_cold samples 117, ss_hot 3, tt 3 |
| cinlna | noise | 37 | 124 | ff_cold 3, ff_hot_hi 3, ff_hot_lo 3, ss_bcs_hot 3, ss_cold 4, ss_cold samples 103, ss_hot 3, tt 3 |
| cinlna | flow | 1 | 80 | tt 80 |
| cinlna | fault cg_r1_long: feedcut | 7 | 74 | ff_cold 20, ff_hot_hi 7, ff_hot_lo 6, ss_bcs_hot 8, ss_cold 18, ss_hot 6, tt 10 |
| cinlna | fault bias_mn_replica_wide: feedcut | 7 | 71 | ff_cold 9, ff_hot_hi 15, ff_hot_lo 7, ss_bcs_hot 7, ss_cold 13, ss_hot 9, tt 11 |
| cinlna | feedcut | 7 | 67 | ff_cold 14, ff_hot_hi 6, ff_hot_lo 6, ss_bcs_hot 7, ss_cold 17, ss_hot 8, tt 8 |
| cinlna | power | 1 | 18 | tt 18 |
| lna_core | drc | 1 | 18 | - 18 |
| cinlna | stab | 7 | 18 | ff_cold 4, ff_hot_hi 2, ff_hot_lo 2, ss_bcs_hot 2, ss_cold 4, ss_hot 2, tt 2 |
| lna_nc | drc | 1 | 17 | - 17 |
| lna_cg | drc | 1 | 14 | - 14 |
| lna_nc | nc_aux | 3 | 9 | ff_cold 3, ss_hot 3, tt 3 |
| cinlna | detoff | 7 | 8 | ff_cold 1, ff_hot_hi 1, ff_hot_lo 1, ss_bcs_hot 2, ss_cold 1, ss_hot 1, tt 1 |
| lna_core | core_ac | 3 | 8 | ff_cold 3, ss_hot 2, tt 2 |
| cinlna | fault bias_mn_replica_wide | 2 | 1 | - 1 |
| cinlna | fault combiner_replica_wide | 2 | 1 | - 1 |
| lna_cg | cg_rin | 3 | 1 | ff_cold 0, ss_hot 0, tt 0 |
| cinlna | cells | 2 | 1 | - 1 |
| cinlna | fault model_cubic_factor | 2 | 1 | - 1 |
| cinlna | fault cg_r1_long | 2 | 1 | - 1 |
| lna_core | cells | 1 | 1 | - 1 |
| lna_nc | cells | 1 | 1 | - 1 |
| lna_cg | fault cg_r1_via_missing | 1 | 0 | - 0 |
| cinlna | fault ctrl_shift_reversed: ctrl | 1 | 0 | tt 0 |
| cinlna | fault ctrl_lp_decode: ctrl | 1 | 0 | tt 0 |
| lna_cg | cells | 1 | 0 | - 0 |
| cinlna | ctrl | 1 | 0 | tt 0 |

Attributed to sign-off runs: 9156 CPU-s (152.6 CPU-min); other processes sampled: 244 CPU-s.
The run's own total (the shell's children): 9401 CPU-s (156.7 CPU-min); not attributed to a bench: 245 CPU-s.

CI: wall time 1593 s; CPU time (user + sys) 9588 s = 159 CPU-min (budget 200)
