Figures from `signoff run signoff/cinlna.toml (make test in .ci/run, fresh clone)` at commit 33da31c, one column a corner (worst value there; mismatch rows: the range of their samples).

| row | bench.figure | unit | tt | ss_cold | ss_hot | ff_cold | ff_hot_lo | ff_hot_hi | ss_bcs_hot | netlist |
|---|---|---|---|---|---|---|---|---|---|---|
| s11 | ac.s11_max_db | dB | -9.4366 | -9.4602 | -9.1978 | -9.35 | -9.3499 | -9.5192 | -9.5415 | schematic |
| gain | ac.gain_min_db | dB | 15.1613 | 14.6887 | 13.0341 | 16.9723 | 13.7133 | 15.125 | 12.5917 | schematic |
| nf | noise.nf_max_db | dB | 3.8991 | 3.3022 | 4.8421 | 3.095 | 4.8359 | 4.4954 | 5.2923 | schematic |
| p1db | model.p1db_dbm | dBm | -13.8386 | -15.2705 | -14.3042 | -13.6205 | -14.2939 | -13.5741 | -12.9553 | schematic |
| mc_gain | ac.gain_4g_db | dB |  | 15.72 to 16.85 (30 samples) |  |  |  |  |  | schematic |
| mc_nf | noise.nf_4g_db | dB |  | 2.955 to 3.178 (30 samples) |  |  |  |  |  | schematic |
| power | power.power_mw | mW | 7.5118092 |  |  |  |  |  |  | schematic |
| testmode_2g4 | testmode.err_2g4_db | dB | 0.1441 | 0.2967 | 0.09 | 0.4427 | 0.391 | 0.022 | 0.0938 | schematic |
| testmode_4g | testmode.err_4g_db | dB | 0.2641 | 0.2424 | 0.1874 | 0.2042 | 0.1667 | 0.1124 | 0.2315 | schematic |
| stability_k | stab.k_min |  | 6.16524 | 5.9664 | 6.32274 | 6.09839 | 6.65345 | 6.23237 | 7.42496 | schematic |
| stability_delta | stab.delta_max |  | 0.389302 | 0.406168 | 0.418779 | 0.36097 | 0.383579 | 0.368914 | 0.399204 | schematic |
| model_gain | model.gain_err_4g_db | dB | 0.0019 | 0.0023 | 0.0013 | 0.0026 | 0.0004 | 0.0003 | 0.0019 | schematic |
| nf_typical | noise.nf_max_db | dB | 3.8991 |  |  |  |  |  |  | schematic |
| p1db_stretch | model.p1db_dbm | dBm | -13.8386 | -15.2705 | -14.3042 | -13.6205 | -14.2939 | -13.5741 | -12.9553 | schematic |
| p1db_transistors | model.p1db_tr_dbm | dBm | -13.9662 | -15.4508 | -14.4972 | -13.8064 | -14.5972 | -13.9887 | -13.0913 | schematic |
| p1db_model_match | model.p1db_diff_db | dB | 0.1276 | 0.1803 | 0.193 | 0.1859 | 0.3033 | 0.4146 | 0.1359 | schematic |
| testmode_settle | testmode.settle_uv | uV | 0.2294 | 0.9827 | 0.1884 | 3.2165 | 0.9849 | 0.4928 | 1.4332 | schematic |
| testmode_drive | testmode.dout_drive |  | 0.3649 | 0.4871 | 0.2904 | 0.4473 | 0.2475 | 0.2699 | 0.2414 | schematic |
| testmode_din_2g4 | testmode.din_diff_2g4_mv | mV | 1.2064 | 1.8543 | 1.0213 | 1.5006 | 0.7078 | 0.7725 | 0.7878 | schematic |
| testmode_din_4g | testmode.din_diff_4g_mv | mV | 1.1264 | 1.7253 | 0.947 | 1.3036 | 0.6614 | 0.7048 | 0.7557 | schematic |
| testmode_drift_2g4 | testmode.drift_2g4_db | dB | 0.0324 | 0.0124 | 0.0301 | 0.0321 | 0.5208 | 0.236 | 0.0642 | schematic |
| testmode_drift_4g | testmode.drift_4g_db | dB | 0.1041 | 0.0002 | 0.0328 | 0.0834 | 0.3938 | 0.1299 | 0.0137 | schematic |
| cancellation | feedcut.nf_rise_min_db | dB | 2.9927 | 2.9424 | 3.6688 | 2.404 | 3.3926 | 3.0542 | 3.6249 | schematic |
| suppression | feedcut.supp_min_db | dB | 4.346 | 4.2316 | 4.1175 | 4.6322 | 4.46 | 4.4765 | 4.2503 | schematic |
| ctrl_failures | ctrl.failures |  | 0.0 |  |  |  |  |  |  | configured |
| ctrl_lint | ctrl.lint_warnings |  | 0.0 |  |  |  |  |  |  | configured |
| ctrl_gl_failures | ctrl.gl_failures |  | 0.0 |  |  |  |  |  |  | configured |
| ctrl_spice | ctrl_spice.spice_failures |  | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | configured |
| flow_route | flow.route_violations |  | 0.0 |  |  |  |  |  |  | configured |
| flow_drc | flow.drc_violations |  | 0.0 |  |  |  |  |  |  | configured |
| flow_setup_slow | flow.setup_slack_slow_ns | ns | 8.0004 |  |  |  |  |  |  | configured |
| flow_hold_slow | flow.hold_slack_slow_ns | ns | 0.3194 |  |  |  |  |  |  | configured |
| flow_setup_fast | flow.setup_slack_fast_ns | ns | 8.0063 |  |  |  |  |  |  | configured |
| flow_hold_fast | flow.hold_slack_fast_ns | ns | 0.1337 |  |  |  |  |  |  | configured |
| flow_sdc | flow.sdc_issues |  | 0.0 |  |  |  |  |  |  | configured |
| flow_electrical | flow.electrical_violations |  | 0.0 |  |  |  |  |  |  | configured |
| flow_netlist | flow.gl_netlist_diff_lines |  | 0.0 |  |  |  |  |  |  | configured |
| powerup_op | powerup.powerup_dev_pct | % | 0.001291867145 | 4.337964532e-05 | 0.0010286876067 | 0.00047585615623 | 0.015844092407 | 0.012335125124 | 0.001060876 | schematic |
| powerup_vbd | powerup.vbd_settle_ns | ns | 21.202980799 | 28.718375558 | 28.102763737 | 16.099916844 | 18.150052172 | 16.756824183 | 23.344483698 | schematic |
| detpair | detpair.detpair_err_db | dB |  | 0.009015 to 0.1993 (30 samples) |  |  |  |  |  | schematic |
| detpair_low | detpair.detpair_low_v | V |  | 0.2009 to 0.2258 (30 samples) |  |  |  |  |  | schematic |
| detpair_high | detpair.detpair_read_max_v | V |  | 0.4158 to 0.4331 (30 samples) |  |  |  |  |  | schematic |
| det_off | detoff.det_off_na | nA | 1.144546 | 0.01487986 | 2.366805 | 0.5103742 | 58.39482 | 61.94353 | 2.366783 | schematic |

## Time of the same run

CPU time is user + sys. Each bench's CPU time per corner is sampled from /proc while the run goes on (python/cinlna/cputime.py; each process's figure is short by less than the 0.25 s between samples); the totals are the shell's own.

signoff run wall time: 1334 s, CPU time (user + sys): 9298 s = 154 CPU-min (lna_cg lna_nc lna_core cinlna)

| configuration | bench | run folders | CPU-s in all | CPU-s per corner (mismatch samples summed) |
|---|---|---|---|---|
| cinlna | testmode | 7 | 4583 | ff_cold 680, ff_hot_hi 692, ff_hot_lo 602, ss_bcs_hot 594, ss_cold 692, ss_hot 639, tt 684 |
| cinlna | ctrl_spice | 7 | 1621 | ff_cold 186, ff_hot_hi 186, ff_hot_lo 166, ss_bcs_hot 183, ss_cold 570, ss_hot 176, tt 153 |
| cinlna | detpair | 30 | 655 | ss_cold samples 655 |
| cinlna | powerup | 7 | 521 | ff_cold 76, ff_hot_hi 63, ff_hot_lo 68, ss_bcs_hot 78, ss_cold 83, ss_hot 76, tt 77 |
| cinlna | model | 7 | 364 | ff_cold 50, ff_hot_hi 50, ff_hot_lo 52, ss_bcs_hot 50, ss_cold 61, ss_hot 51, tt 50 |
| cinlna | fault model_cubic_factor: model | 7 | 343 | ff_cold 49, ff_hot_hi 54, ff_hot_lo 53, ss_bcs_hot 49, ss_cold 46, ss_hot 47, tt 46 |
| cinlna | fault combiner_replica_wide: model | 7 | 335 | ff_cold 45, ff_hot_hi 57, ff_hot_lo 53, ss_bcs_hot 45, ss_cold 46, ss_hot 46, tt 43 |
| cinlna | ac | 37 | 141 | ff_cold 4, ff_hot_hi 4, ff_hot_lo 2, ss_bcs_hot 3, ss_cold 5, ss_cold samples 116, ss_hot 2, tt 4 |
| cinlna | noise | 37 | 111 | ff_cold 4, ff_hot_hi 3, ff_hot_lo 3, ss_bcs_hot 2, ss_cold 2, ss_cold samples 91, ss_hot 2, tt 3 |
| cinlna | fault bias_mn_replica_wide: feedcut | 7 | 97 | ff_cold 15, ff_hot_hi 16, ff_hot_lo 8, ss_bcs_hot 16, ss_cold 13, ss_hot 15, tt 14 |
| cinlna | flow | 1 | 95 | tt 95 |
| cinlna | feedcut | 7 | 75 | ff_cold 16, ff_hot_hi 10, ff_hot_lo 6, ss_bcs_hot 6, ss_cold 11, ss_hot 9, tt 17 |
| cinlna | stab | 7 | 23 | ff_cold 5, ff_hot_hi 3, ff_hot_lo 3, ss_bcs_hot 2, ss_cold 3, ss_hot 2, tt 5 |
| lna_cg | drc | 1 | 19 | - 19 |
| lna_nc | drc | 1 | 19 | - 19 |
| lna_nc | nc_aux | 3 | 18 | ff_cold 7, ss_hot 4, tt 6 |
| lna_core | drc | 1 | 18 | - 18 |
| cinlna | power | 1 | 16 | tt 16 |
| lna_core | core_ac | 3 | 11 | ff_cold 4, ss_hot 3, tt 4 |
| cinlna | detoff | 7 | 10 | ff_cold 2, ff_hot_hi 1, ff_hot_lo 1, ss_bcs_hot 2, ss_cold 2, ss_hot 2, tt 1 |
| lna_cg | cg_rin | 3 | 2 | ff_cold 1, ss_hot 0, tt 0 |
| lna_nc | cells | 1 | 1 | - 1 |
| cinlna | fault combiner_replica_wide | 2 | 1 | - 1 |
| cinlna | fault bias_mn_replica_wide | 2 | 1 | - 1 |
| cinlna | cells | 2 | 1 | - 1 |
| lna_core | cells | 1 | 1 | - 1 |
| cinlna | fault model_cubic_factor | 2 | 1 | - 1 |
| lna_cg | cells | 1 | 0 | - 0 |
| lna_cg | fault cg_r1_via_missing | 1 | 0 | - 0 |
| cinlna | fault ctrl_shift_reversed: ctrl | 1 | 0 | tt 0 |
| cinlna | ctrl | 1 | 0 | tt 0 |

Attributed to sign-off runs: 9080 CPU-s (151.3 CPU-min); other processes sampled: 136 CPU-s.
The run's own total (the shell's children): 9298 CPU-s (155.0 CPU-min); not attributed to a bench: 218 CPU-s.

CI: wall time 1431 s; CPU time (user + sys) 9484 s = 158 CPU-min (budget 200)
