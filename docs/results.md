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
