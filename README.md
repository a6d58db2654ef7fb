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

| cell | what | source |
|---|---|---|
| lna_cg | M1, R1, gate decoupling | xschem/lna_cg.sch |
| lna_nc | aux pair Mn-Mnc-Mpc-Mp, combiner Mc, Cc_n Cc_p Cc_c Cx, Rf, RL | xschem/lna_nc.sch (written by xschem/draft_cells.py) |
| lna_bias | replica bias from iref, detector bias gated by det_en | xschem/lna_bias.sch (written by xschem/draft_cells.py) |
| lna_det | square-law envelope detector, used twice as the matched pair | xschem/lna_det.sch |
| lna_mux | four transmission gates to the test pin | xschem/lna_mux.sch |
| lna_core, lna_top | the levels above, hand-written SPICE | spice/ |
| ind_q | inductor model, series R for Q 8 (Ls) or 6 (LL) at 3.5 GHz | spice/ind_q.spice |
| lna_ctrl | test-mode decode | rtl/lna_ctrl.sv |

## Results

RESULTS_TABLE

## Commands

    make          # netlists, lna_ctrl, every bench at tt, results table and plots in docs/
    make test     # known-answer tests, then `signoff run` at every corner with 30 mismatch samples

`make test` is what CI (`.ci/run`) calls.

## Tools the project needs

- `signoff`, the project's sign-off command: `signoff run signoff/cinlna.toml` judges every row
  of the specification at every corner. Only a last line of `SIGNOFF PASS` is signed off;
  `SIGNOFF OPEN` means that everything still failing is on the open list, `signoff/pending`.
- ngspice 45 with the IHP SG13G2 models under `PDK_ROOT`, xschem, Icarus Verilog (lna_ctrl and its
  d_cosim in the test-mode bench), Verilator and Yosys (lna_ctrl's lint and synthesis), Python 3
  with numpy, pytest and matplotlib (`.ci/run` installs the last two).

## Documents

- `docs/review.md`: the design review's findings F1-F12, each with the run that shows it closed,
  or open with the reason. `doc/design_review.rst`: cases of the second review that held.
- `docs/failures.md`: each design failure met, with cause and fix.
- `signoff/pending`: every row not met yet, with its best figure, and every part of the
  specification not built yet.
