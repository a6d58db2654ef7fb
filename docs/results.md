Figures from `signoff run signoff/cinlna.toml (make test in .ci/run, fresh clone)` at commit 4f5001f, one column a corner (worst value there; mismatch rows: the range of their samples).

| row | bench.figure | unit | tt | ss_cold | ss_hot | ff_cold | ff_hot_lo | ff_hot_hi | ss_bcs_hot | netlist |
|---|---|---|---|---|---|---|---|---|---|---|
| s11 | ac.s11_max_db | dB | -9.4383 | -9.7014 | -9.6793 | -8.7572 | -9.3452 | -9.2391 | -9.8078 | schematic |
| gain | ac.gain_min_db | dB | 14.3931 | 13.941 | 12.3369 | 16.0988 | 12.9499 | 14.3632 | 11.729 | schematic |
| nf | noise.nf_max_db | dB | 4.0207 | 3.4108 | 4.9738 | 3.1864 | 4.9746 | 4.6101 | 5.4485 | schematic |
| mc_gain | ac.gain_4g_db | dB |  | 14.92 to 15.97 (30 samples) |  |  |  |  |  | schematic |
| mc_nf | noise.nf_4g_db | dB |  | 3.041 to 3.271 (30 samples) |  |  |  |  |  | schematic |
| power | power.power_mw | mW | 7.5118512 |  |  |  |  |  |  | schematic |
| testmode_2g4 | testmode.err_2g4_db | dB | 0.1597 | 0.1948 | 0.1993 | 0.1032 | 0.1505 | 0.1523 | 0.1492 | schematic |
| testmode_4g | testmode.err_4g_db | dB | 0.2355 | 0.2466 | 0.245 | 0.2126 | 0.2187 | 0.2241 | 0.2109 | schematic |
| stability_k | stab.k_min |  | 4.20947 | 4.19673 | 4.61089 | 3.9221 | 4.58356 | 4.25014 | 5.2024 | schematic |
| stability_delta | stab.delta_max |  | 0.318569 | 0.33753 | 0.355992 | 0.284432 | 0.314511 | 0.297825 | 0.334398 | schematic |
| nf_typical | noise.nf_max_db | dB | 4.0207 |  |  |  |  |  |  | schematic |
| p1db_schematic | p1db.p1db_sch_dbm | dBm | -12.6736 | -14.5387 | -13.4519 | -12.6235 | -13.312 | -12.6586 | -12.4664 | schematic |
| testmode_settle | testmode.settle_uv | uV | 0.0688 | 0.0645 | 0.0641 | 0.0725 | 0.0394 | 0.0596 | 0.0324 | schematic |
| cancellation | feedcut.nf_rise_min_db | dB | 2.8408 | 2.7948 | 3.4884 | 2.2791 | 3.2322 | 2.9091 | 3.4239 | schematic |
| suppression | feedcut.supp_min_db | dB | 4.1792 | 4.1604 | 4.0251 | 4.2957 | 4.1062 | 4.1546 | 3.9903 | schematic |
| ctrl_failures | ctrl.failures |  | 0.0 |  |  |  |  |  |  | configured |
| ctrl_lint | ctrl.lint_warnings |  | 0.0 |  |  |  |  |  |  | configured |
| powerup_op | powerup.powerup_dev_pct | % | 0.0013235452283 | 3.101617283e-05 | 0.001103684917 | 0.00047681096309 | 0.013056696621 | 0.010503093622 | 0.0011346463177 | schematic |
| powerup_vbd | powerup.vbd_settle_ns | ns | 21.051875274 | 29.047835691 | 28.153631973 | 16.030840955 | 18.401634092 | 17.323743014 | 23.265867025 | schematic |
| detpair | detpair.detpair_err_db | dB |  | 0.008807 to 0.6028 (30 samples) |  |  |  |  |  | schematic |
