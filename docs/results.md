Figures from `signoff run signoff/cinlna.toml (make test in .ci/run, fresh clone)` at commit de2583d, one column a corner (worst value there; mismatch rows: the range of their samples).

| row | bench.figure | unit | tt | ss_cold | ss_hot | ff_cold | ff_hot_lo | ff_hot_hi | ss_bcs_hot | netlist |
|---|---|---|---|---|---|---|---|---|---|---|
| s11 | ac.s11_max_db | dB | -9.2617 | -9.2453 | -8.9122 | -9.2788 | -9.2878 | -9.527 | -9.4057 | schematic |
| gain | ac.gain_min_db | dB | 16.719 | 15.9043 | 14.3093 | 18.7609 | 15.3866 | 16.4768 | 14.4681 | schematic |
| nf | noise.nf_max_db | dB | 3.9116 | 3.3237 | 4.8495 | 3.0925 | 4.7839 | 4.5 | 5.2749 | schematic |
| p1db | model.p1db_dbm | dBm | -15.499 | -16.5711 | -15.6114 | -15.1868 | -15.5428 | -14.1843 | -14.9235 | schematic |
| mc_gain | ac.gain_4g_db | dB |  | 16.72 to 17.79 (30 samples) |  |  |  |  |  | schematic |
| mc_nf | noise.nf_4g_db | dB |  | 2.951 to 3.242 (30 samples) |  |  |  |  |  | schematic |
| power | power.power_mw | mW | 7.0315944 |  |  |  |  |  |  | schematic |
| testmode_2g4 | testmode.err_2g4_db | dB | 0.0271 | 0.1315 | 0.0728 | 0.2082 | 0.4708 | 0.1563 | 0.0941 | schematic |
| testmode_4g | testmode.err_4g_db | dB | 0.2377 | 0.1916 | 0.0891 | 0.2494 | 0.2288 | 0.047 | 0.1232 | schematic |
| stability_k | stab.k_min |  | 4.67856 | 4.70327 | 5.0108 | 4.47032 | 4.63796 | 4.31676 | 5.52364 | schematic |
| stability_delta | stab.delta_max |  | 0.450115 | 0.455558 | 0.46919 | 0.430824 | 0.444643 | 0.423729 | 0.461016 | schematic |
| model_gain | model.gain_err_4g_db | dB | 0.0016 | 0.0004 | 0.0017 | 0.0018 | 0.0005 | 0.0029 | 0.0014 | schematic |
| nf_typical | noise.nf_max_db | dB | 3.9116 |  |  |  |  |  |  | schematic |
| p1db_stretch | model.p1db_dbm | dBm | -15.499 | -16.5711 | -15.6114 | -15.1868 | -15.5428 | -14.1843 | -14.9235 | schematic |
| p1db_transistors | model.p1db_tr_dbm | dBm | -15.8463 | -16.849 | -15.8963 | -15.5294 | -15.9463 | -14.5162 | -15.0719 | schematic |
| p1db_model_match | model.p1db_diff_db | dB | 0.3473 | 0.2779 | 0.2849 | 0.3426 | 0.4035 | 0.3319 | 0.1485 | schematic |
| testmode_settle | testmode.settle_uv | uV | 0.827 | 1.5164 | 1.518 | 1.9999 | 0.5653 | 0.4098 | 0.9786 | schematic |
| testmode_drive | testmode.dout_drive |  | 0.3251 | 0.4234 | 0.2554 | 0.4025 | 0.2236 | 0.2377 | 0.2127 | schematic |
| testmode_din_2g4 | testmode.din_diff_2g4_mv | mV | 1.3178 | 2.0147 | 1.098 | 1.6206 | 0.768 | 0.8323 | 0.8307 | schematic |
| testmode_din_4g | testmode.din_diff_4g_mv | mV | 1.177 | 1.7932 | 0.9823 | 1.3836 | 0.6828 | 0.7015 | 0.7769 | schematic |
| testmode_drift_2g4 | testmode.drift_2g4_db | dB | 0.0439 | 0.0018 | 0.0281 | 0.1138 | 0.4848 | 0.2326 | 0.0787 | schematic |
| testmode_drift_4g | testmode.drift_4g_db | dB | 0.0943 | 0.0143 | 0.0442 | 0.0268 | 0.3772 | 0.2309 | 0.027 | schematic |
| cancellation | feedcut.nf_rise_min_db | dB | 4.6478 | 4.5664 | 5.5978 | 3.766 | 5.1494 | 4.6481 | 5.6603 | schematic |
| suppression | feedcut.supp_min_db | dB | 6.111 | 5.8225 | 5.7209 | 6.5058 | 6.2761 | 6.1507 | 6.5827 | schematic |
| saturation | ac.vsat_min_mv | mV | 78.882461143 | -16.94257298 | -12.08673993 | 77.661846466 | -23.72754547 | -51.21252303 | -6.970589435 | schematic |
| lp_s11 | ac.s11_max_db | dB | -9.1908 | -8.8988 | -8.5736 | -9.6814 | -9.2273 | -9.7875 | -8.8068 | schematic |
| lp_gain | ac.gain_min_db | dB | 12.8844 | 12.3421 | 10.8005 | 14.9107 | 11.6306 | 12.7348 | 10.9338 | schematic |
| lp_k | stab.k_min |  | 5.81001 | 5.76621 | 6.24199 | 5.45379 | 5.92537 | 5.56042 | 6.61633 | schematic |
| lp_delta | stab.delta_max |  | 0.48655 | 0.49725 | 0.504207 | 0.468918 | 0.480705 | 0.461488 | 0.501741 | schematic |
| lp_nf | noise.nf_max_db | dB | 4.9296 | 4.2222 | 5.9941 | 3.9118 | 5.9269 | 5.5672 | 6.3644 | schematic |
| lp_power | power.lp_share_pct | % | 56.558671814 |  |  |  |  |  |  | schematic |
| pd_current_tt | pdcur.ipd_ua | uA | 0.018293913605 |  |  |  |  |  |  | schematic |
| pd_current | pdcur.ipd_ua | uA | 0.018293913605 | 0.00058443563554 | 0.027152944343 | 0.0099451131585 | 0.63856501931 | 0.71826011959 | 0.027055215525 | schematic |
| pd_off | pdcur.pd_off_ns | ns | 39.091972872 | 45.482090088 | 46.699306448 | 34.393836436 | 36.023172051 | 36.624924037 | 37.861400157 | schematic |
| pd_off_tt | pdcur.pd_off_tt_ns | ns | 66.091972872 |  |  |  |  |  |  | schematic |
| wake_held | wakeup.wake_held_ns | ns | 140.5834538 | 184.0834886 | 171.8334788 | 113.0834318 | 107.5417607 | 98.2917533 | 148.33346 | schematic |
| wake_switched | wakeup.wake_sw_ns | ns | 141.0834542 | 184.0834886 | 172.083479 | 113.5834322 | 107.8334276 | 98.5834202 | 148.5834602 | schematic |
| wake_overshoot | wakeup.overshoot_pct | % | 0.82172 | 2.50792 | 0.82137 | 0.575329 | 0.838584 | 0.31696 | 1.43455 | schematic |
| lp_settle_on | lpstep.lp_on_ns | ns | 30.833498 | 44.8335092 | 42.8335076 | 23.0834918 | 20.7084899 | 33.2084999 | 31.3334984 | schematic |
| lp_settle_off | lpstep.lp_off_ns | ns | 28.0836598 | 43.0836718 | 39.8336692 | 21.0836542 | 17.8336516 | 12.5836474 | 29.583661 | schematic |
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
| powerup_op | powerup.powerup_dev_pct | % | 0.0012828375516 | 4.1882664625e-05 | 0.0010495603772 | 0.00046593063729 | 0.014417324043 | 0.011341084215 | 0.0011001055655 | schematic |
| powerup_vbd | powerup.vbd_settle_ns | ns | 22.07937805 | 29.532002564 | 28.599167189 | 16.918368758 | 18.93017031 | 17.629218625 | 24.034667848 | schematic |
| powerup_pd | powerup.powerup_pd_ua | uA | 0.03436190417 | 0.0056347846873 | 0.041872503659 | 0.038976615508 | 1.4391374886 | 1.6696929684 | 0.041152541411 | schematic |
| powerup_state | powerup.powerup_state_err | V | 7.86653301e-06 | 8.5104161753e-06 | 9.8309454275e-06 | 7.0101986291e-06 | 1.3709530395e-05 | 1.3348451937e-05 | 9.8309243795e-06 | schematic |
| powerup_pd_lines | powerup.powerup_pd_line_mv | mV | 0.00053788128788 | 0.00013250766829 | 0.001576798735 | 0.00030479798461 | 0.046863256654 | 0.039469074014 | 0.001577346541 | schematic |
| detpair | detpair.detpair_err_db | dB |  | 0.0009928 to 0.1708 (30 samples) |  |  |  |  |  | schematic |
| detpair_low | detpair.detpair_low_v | V |  | 0.1978 to 0.2319 (30 samples) |  |  |  |  |  | schematic |
| detpair_high | detpair.detpair_read_max_v | V |  | 0.4175 to 0.4347 (30 samples) |  |  |  |  |  | schematic |
| det_off | detoff.det_off_na | nA | 1.144546 | 0.01488134 | 2.366801 | 0.5103861 | 58.39483 | 61.94353 | 2.366786 | schematic |

## Time of the same run

CPU time is user + sys. Each bench's CPU time per corner is sampled from /proc while the run goes on (python/cinlna/cputime.py; each process's figure is short by less than the 0.25 s between samples); the totals are the shell's own.

signoff run wall time: 2517 s, CPU time (user + sys): 14623 s = 243 CPU-min (lna_cg lna_nc lna_core cinlna)

| configuration | bench | run folders | CPU-s in all | CPU-s per corner (mismatch samples summed) |
|---|---|---|---|---|
| cinlna | testmode | 7 | 6750 | ff_cold 968, ff_hot_hi 945, ff_hot_lo 960, ss_bcs_hot 971, ss_cold 983, ss_hot 917, tt 1005 |
| cinlna | ctrl_spice | 7 | 1834 | ff_cold 211, ff_hot_hi 186, ff_hot_lo 181, ss_bcs_hot 204, ss_cold 668, ss_hot 195, tt 189 |
| cinlna | wakeup | 7 | 1048 | ff_cold 149, ff_hot_hi 151, ff_hot_lo 144, ss_bcs_hot 157, ss_cold 157, ss_hot 145, tt 145 |
| cinlna | detpair | 30 | 850 | ss_cold samples 850 |
| cinlna | model | 7 | 615 | ff_cold 88, ff_hot_hi 101, ff_hot_lo 83, ss_bcs_hot 97, ss_cold 83, ss_hot 87, tt 75 |
| cinlna | powerup | 7 | 573 | ff_cold 78, ff_hot_hi 76, ff_hot_lo 76, ss_bcs_hot 72, ss_cold 96, ss_hot 90, tt 85 |
| cinlna | fault model_cubic_factor: model | 7 | 564 | ff_cold 85, ff_hot_hi 74, ff_hot_lo 96, ss_bcs_hot 81, ss_cold 76, ss_hot 67, tt 84 |
| cinlna | fault combiner_replica_wide: model | 7 | 545 | ff_cold 76, ff_hot_hi 70, ff_hot_lo 92, ss_bcs_hot 74, ss_cold 83, ss_hot 68, tt 84 |
| cinlna | lpstep | 7 | 301 | ff_cold 45, ff_hot_hi 41, ff_hot_lo 40, ss_bcs_hot 41, ss_cold 48, ss_hot 43, tt 44 |
| cinlna | ac | 44 | 208 | ff_cold 6, ff_cold_lpmode_1 4, ff_hot_hi 4, ff_hot_hi_lpmode_1 4, ff_hot_lo 3, ff_hot_lo_lpmode_1 4, ss_bcs_hot 2, ss_bcs_hot_lpmode_1 2, ss_cold 6, ss_cold samples 151, ss_cold_lpmode_1 3, ss_hot 5, ss_hot_lpmode_1 2, tt 6, tt_lpmode_1 5 |
| cinlna | noise | 44 | 166 | ff_cold 4, ff_cold_lpmode_1 4, ff_hot_hi 3, ff_hot_hi_lpmode_1 4, ff_hot_lo 3, ff_hot_lo_lpmode_1 3, ss_bcs_hot 3, ss_bcs_hot_lpmode_1 4, ss_cold 5, ss_cold samples 121, ss_cold_lpmode_1 4, ss_hot 2, ss_hot_lpmode_1 2, tt 3, tt_lpmode_1 4 |
| cinlna | fault bias_mn_replica_wide: feedcut | 7 | 144 | ff_cold 39, ff_hot_hi 13, ff_hot_lo 19, ss_bcs_hot 8, ss_cold 24, ss_hot 20, tt 22 |
| cinlna | feedcut | 7 | 129 | ff_cold 18, ff_hot_hi 15, ff_hot_lo 14, ss_bcs_hot 22, ss_cold 21, ss_hot 15, tt 25 |
| cinlna | fault cg_r1_long: feedcut | 7 | 118 | ff_cold 16, ff_hot_hi 18, ff_hot_lo 14, ss_bcs_hot 20, ss_cold 19, ss_hot 14, tt 18 |
| cinlna | flow | 1 | 96 | tt 96 |
| cinlna | fault bias_vbcg_floating: pdcur | 7 | 95 | ff_cold 14, ff_hot_hi 15, ff_hot_lo 18, ss_bcs_hot 11, ss_cold 11, ss_hot 13, tt 13 |
| cinlna | pdcur | 7 | 84 | ff_cold 13, ff_hot_hi 10, ff_hot_lo 9, ss_bcs_hot 10, ss_cold 13, ss_hot 9, tt 21 |
| cinlna | stab | 14 | 55 | ff_cold 4, ff_cold_lpmode_1 4, ff_hot_hi 3, ff_hot_hi_lpmode_1 3, ff_hot_lo 4, ff_hot_lo_lpmode_1 4, ss_bcs_hot 3, ss_bcs_hot_lpmode_1 2, ss_cold 4, ss_cold_lpmode_1 4, ss_hot 2, ss_hot_lpmode_1 3, tt 3, tt_lpmode_1 10 |
| cinlna | power | 1 | 49 | tt 49 |
| lna_core | drc | 1 | 17 | - 17 |
| lna_cg | drc | 1 | 16 | - 16 |
| lna_nc | drc | 1 | 16 | - 16 |
| cinlna | detoff | 7 | 12 | ff_cold 2, ff_hot_hi 2, ff_hot_lo 2, ss_bcs_hot 2, ss_cold 2, ss_hot 2, tt 2 |
| lna_core | core_ac | 3 | 10 | ff_cold 4, ss_hot 3, tt 2 |
| lna_nc | nc_aux | 3 | 9 | ff_cold 3, ss_hot 3, tt 2 |
| cinlna | fault bias_vbcg_floating | 2 | 1 | - 1 |
| lna_cg | cg_rin | 3 | 1 | ff_cold 0, ss_hot 0, tt 0 |
| cinlna | fault cg_r1_long | 2 | 1 | - 1 |
| cinlna | fault combiner_replica_wide | 2 | 1 | - 1 |
| cinlna | cells | 2 | 1 | - 1 |
| cinlna | fault bias_mn_replica_wide | 2 | 1 | - 1 |
| lna_nc | cells | 1 | 1 | - 1 |
| cinlna | fault model_cubic_factor | 2 | 1 | - 1 |
| lna_core | cells | 1 | 1 | - 1 |
| lna_cg | cells | 1 | 0 | - 0 |
| cinlna | fault ctrl_lp_decode: ctrl | 1 | 0 | tt 0 |
| cinlna | ctrl | 1 | 0 | tt 0 |
| lna_cg | fault cg_r1_via_missing | 1 | 0 | - 0 |
| cinlna | fault ctrl_shift_reversed: ctrl | 1 | 0 | tt 0 |

Attributed to sign-off runs: 14313 CPU-s (238.5 CPU-min); other processes sampled: 342 CPU-s.
The run's own total (the shell's children): 14623 CPU-s (243.7 CPU-min); not attributed to a bench: 310 CPU-s.

CI: wall time 2636 s; CPU time (user + sys) 14851 s = 247 CPU-min (budget 200)
