# cinlna-sg13: the project's review table

One line for each finding of the design reviews, with the run that shows it closed, or "open"
with the reason: F1-F12 (the review of the architecture, held on the plan before any circuit),
P1 (a case of the plan's second reading), R1-R6 (the review of the first cut) and G1-G5 (the
review of the plan for the drawn core, the model and the logic). Each finding states its failing
case in its own words. Unless a line says otherwise, the figures come from
`signoff run signoff/cinlna.toml` as `make test` ran it in `.ci/run` on a fresh clone at commit 4465980 (schematic netlists, six corners: the four
locked ones and the project's ff_hot_lo and ff_hot_hi), read from the run's logs under
build/signoff/cinlna/spec/BENCH/CORNER.

| F | finding | status | run and figures |
|---|---|---|---|
| F1 | aux pair's Miller capacitance breaks S11 | closed for S11; C budget open | Cascoded pair (Mnc, Mpc). ac prints the capacitance the LNA puts at the pad, pad 100 fF and Miller included, the choke taken out: cin_4g_ff 783 fF at tt (722-860 over the corners), but 909 fF at 2.4 GHz at tt and 991 fF at ff_cold, over the budget of 0.8 pF (tt) and 0.9 pF (worst). S11 worst from 2.4 to 5 GHz: -9.64 dB at tt, -8.67 dB at ff_cold (row -7 dB). No second match section was needed. |
| F2 | stab bench biased a different circuit | closed | stab's ports sit behind ideal DC blocks, and every other bench drives rfin through a DC block too (docs/failures.md, 5). ac and stab print op_rfin, op_d, op_xa, op_out, op_i_m1_ma, op_i_mc_ma and op_i_vdd_ma equal to 1e-9 at all six corners (ff_cold: out 0.878 V in both). |
| F3 | gain budget left out gds and ro1 | closed | gain_min_db 14.55 dB at worst (ss_hot) against the 10 dB row; mc_gain at ss_cold, 30 samples: 16.76 to 17.97 dB at 4 GHz (row 9.5 dB). R1 ~ 300 ohm, RL ~ 300 ohm, cascoded pair, Cc ~ 5x gate. |
| F4 | combiner current and headroom | closed on the schematic | Mc at 1.34 mA (tt; ac and stab print op_i_mc_ma, the load choke's current). ac prints the op voltages at ss_cold: d 0.50 V, xa 0.38 V, out 0.71 V. The p1db bench gives the schematic's input P1dB at 4 GHz: -16.8 dBm at worst (ss_cold), -14.7 dBm at tt; project row p1db_schematic holds it to -22 dBm at every corner. The model's P1dB (F7) is not built. |
| F5 | noise budget at 4 GHz only | closed for the rows | noise prints NF at 2.4, 4 and 5 GHz and the shares of the largest contributors (echo lines in its run.log). NF worst: 3.95 dB at tt (stretch 4 dB met), 4.80 dB at ss_hot, 4.94 dB at ff_hot_lo. Largest shares at 2.4 GHz, tt: Mp 0.22, R1 0.22, Mn 0.12, Mc 0.11, M1 0.11, Ls 0.10. feedcut: with the aux feed cut NF rises by 3.27 dB or more at tt over the band (row cancellation, at least 1 dB; 2.69 dB at worst, ff_cold). |
| F6 | mux dead zone at 1.08 V, -40 C | closed on the schematic | lna_mux gates 100 um (Ron at most ~1.0 kohm at 0.57 V at ss_cold, from a standalone sweep made while sizing lna_mux; not a bench of the project). testmode at ss_cold: err_2g4_db 0.010, err_4g_db 0.250; readings at tp 0.14-0.27 V there. Mismatch of the detectors' offset is not run (signoff/pending: det_offset_mismatch). |
| F7 | P1dB could pass on a model that never compresses | open | The model is not built (signoff/pending: model, cinlna:spec:p1db). The schematic's own P1dB, which the model bench must print beside the model's, is in place (p1db bench). |
| F8 | test-mode readings carried residues | closed | Reading order din P1, din P2 (sel 0), then dout P1, dout P2 (sel 1), each after 300 ns; tester.py prints settle_uv, held to 5 uV by the project row testmode_settle: 3.04 uV at worst (ff_hot_hi). |
| F9 | detector output impedance | closed | lna_det drives from ~0.6 kohm (follower); a test-mode transient of 2.45 us a corner takes ~4 min; the whole signoff run took 228 s on 8 cores (.ci/run at 4465980). |
| F10 | fixed tester levels out of square law at ff_cold | closed on the schematic | -44/-34 dBm. testmode prints dout_gate_peak_mv: 42.8 mV at ff_cold against Md's effective overdrive 2 Id/gm of ~92 mV there (standalone run made while sizing lna_det; not a bench of the project): 0.47 of Vov (target 0.5). din difference at ss_hot: 1.04 mV (2.4 GHz), 1.02 mV (4 GHz), at least 1 mV as targeted; at ff_hot_lo/hi it is 0.71-0.79 mV, with the errors still 0.23-0.25 dB. |
| F11 | compute budget unstated | closed | Mismatch reruns only ac and noise (the rows with samples); benches save only what they read; `make test` prints the signoff run's wall time. At 4465980: 228 s on 8 cores, the test-mode transients included. |
| F12 | choke's series resistance lifts rfin | closed | The vbcg replica has 80 x R_Ls (Rr1 ~ 880 ohm) under its source. ac prints M1's current and Rin: op_i_m1_ma 2.12 mA, rfin 23 mV, rin_4g_ohm 44.6 ohm at tt (38.4-52.8 ohm over the corners). |

## P1: the PMOS half of the aux pair at fast and hot

Failing case: The aux pair's drain node sits at `xa = VDD - |Vgs,p|` (Rf makes Mp a
diode at DC), so Mp and its cascode Mpc share only `|Vgs,p|` whatever the supply. That is
smallest at fast process and 85 C, a condition that no locked corner runs (the only fast corner
is at -40 C), and the upward swing of `xa` near compression eats into it.

What the project does:

- `lna_bias` fixes Mp's share: `vbpc` comes from a replica of one Mpc finger under
  `Rp` (10 kohm x 25 uA), so `p1` sits a fixed ~0.2-0.25 V below `VDD` at every corner
  (rppd's spread moves it); Mpc gets the rest of `|Vgs,p|`.
- `signoff/cinlna.toml` adds two project corners, `ff_hot_lo` (ff, 1.08 V, 85 C) and
  `ff_hot_hi` (ff, 1.32 V, 85 C), where every row is held to its limits.
- The `p1db` bench measures the schematic's own input 1 dB point at 4 GHz at every corner,
  these two included, and the project row `p1db_schematic` holds it to the specification's
  -22 dBm. `signoff run` (`.ci/run` on a fresh clone at commit 4465980): -14.72 dBm at ff_hot_lo and -14.43 dBm at
  ff_hot_hi, against -14.70 dBm at tt and -16.84 dBm at ss_cold (the worst); ac there: xa 0.554 V
  at 1.08 V, gain 14.73 dB, NF 4.94 dB; the same deck's operating point with p1 printed gives
  p1 = 0.874 V, so Mp has 0.21 V and Mpc 0.32 V at rest. On the schematic the pair does not set the compression at fast and hot.
- The model's P1dB rows (`model` bench) are not built yet and stay on the pending list; when
  the model comes, its fit runs at these corners too.
