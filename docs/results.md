Figures from `signoff run signoff/cinlna.toml (make test in .ci/run, fresh clone)` at commit 65ba3f8, one column a corner (worst value there; mismatch rows: the range of their samples).

| row | bench.figure | unit | tt | ss_cold | ss_hot | ff_cold | ff_hot_lo | ff_hot_hi | ss_bcs_hot | netlist |
|---|---|---|---|---|---|---|---|---|---|---|
| s11 | ac.s11_max_db | dB | -9.4366 | -9.4602 | -9.1978 | -9.35 | -9.3499 | -9.5192 | -9.5415 | schematic |
| gain | ac.gain_min_db | dB | 15.1613 | 14.6887 | 13.0341 | 16.9723 | 13.7133 | 15.125 | 12.5917 | schematic |
| nf | noise.nf_max_db | dB | 3.8991 | 3.3022 | 4.8421 | 3.095 | 4.8359 | 4.4954 | 5.2923 | schematic |
| p1db | model.p1db_dbm | dBm | -13.8386 | -15.2709 | -14.3042 | -13.6203 | -14.2938 | -13.5745 | -12.9553 | schematic |
| mc_gain | ac.gain_4g_db | dB |  | 15.72 to 16.91 (30 samples) |  |  |  |  |  | schematic |
| mc_nf | noise.nf_4g_db | dB |  | 2.945 to 3.178 (30 samples) |  |  |  |  |  | schematic |
| power | power.power_mw | mW | 7.5118092 |  |  |  |  |  |  | schematic |
| testmode_2g4 | testmode.err_2g4_db | dB | 0.3034 | 0.3767 | 0.2188 | 0.488 | 0.2118 | 0.26 | 0.1948 | schematic |
| testmode_4g | testmode.err_4g_db | dB | 0.231 | 0.2542 | 0.2175 | 0.3093 | 0.2085 | 0.2261 | 0.2116 | schematic |
| stability_k | stab.k_min |  | 6.16523 | 5.96639 | 6.32274 | 6.09838 | 6.65344 | 6.23236 | 7.42496 | schematic |
| stability_delta | stab.delta_max |  | 0.389302 | 0.406167 | 0.418779 | 0.36097 | 0.383579 | 0.368913 | 0.399203 | schematic |
| model_gain | model.gain_err_4g_db | dB | 0.0019 | 0.0023 | 0.0013 | 0.0026 | 0.0004 | 0.0003 | 0.0019 | schematic |
| nf_typical | noise.nf_max_db | dB | 3.8991 |  |  |  |  |  |  | schematic |
| p1db_stretch | model.p1db_dbm | dBm | -13.8386 | -15.2709 | -14.3042 | -13.6203 | -14.2938 | -13.5745 | -12.9553 | schematic |
| p1db_transistors | model.p1db_tr_dbm | dBm | -13.9662 | -15.4511 | -14.497 | -13.8061 | -14.5968 | -13.9887 | -13.0913 | schematic |
| p1db_model_match | model.p1db_diff_db | dB | 0.1276 | 0.1801 | 0.1928 | 0.1858 | 0.303 | 0.4142 | 0.136 | schematic |
| testmode_settle | testmode.settle_uv | uV | 0.0973 | 0.1071 | 0.1305 | 0.1045 | 1.4413 | 1.2558 | 0.0767 | schematic |
| testmode_drive | testmode.dout_drive |  | 0.3635 | 0.4857 | 0.2894 | 0.4459 | 0.2467 | 0.269 | 0.2407 | schematic |
| testmode_din_2g4 | testmode.din_diff_2g4_mv | mV |  |  | 1.0785 |  |  |  |  | schematic |
| testmode_din_4g | testmode.din_diff_4g_mv | mV |  |  | 1.0118 |  |  |  |  | schematic |
| cancellation | feedcut.nf_rise_min_db | dB | 2.9927 | 2.9077 | 3.6688 | 2.404 | 3.3926 | 3.0542 | 3.6249 | schematic |
| suppression | feedcut.supp_min_db | dB | 4.346 | 4.2362 | 4.1175 | 4.6322 | 4.46 | 4.4765 | 4.2503 | schematic |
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
| powerup_op | powerup.powerup_dev_pct | % | 0.0012924939471 | 5.2599860401e-05 | 0.0010307968203 | 0.00047587265706 | 0.015790216035 | 0.012334219805 | 0.0010626538832 | schematic |
| powerup_vbd | powerup.vbd_settle_ns | ns | 22.104593718 | 29.479710807 | 28.213978812 | 16.551849979 | 19.365939684 | 17.535830291 | 24.064901184 | schematic |
| detpair | detpair.detpair_err_db | dB |  | 0.0002315 to 0.2078 (30 samples) |  |  |  |  |  | schematic |
| detpair_low | detpair.detpair_low_v | V |  | 0.168 to 0.1926 (30 samples) |  |  |  |  |  | schematic |
| detpair_high | detpair.detpair_read_max_v | V |  | 0.3884 to 0.405 (30 samples) |  |  |  |  |  | schematic |
| det_off | detoff.det_off_na | nA | 1.116295 | 0.01478937 | 2.33571 | 0.4994285 | 56.68076 | 59.96923 | 2.335696 | schematic |
