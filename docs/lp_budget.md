# cinlna-sg13: the low-power mode's noise and gain budget

The architecture (Power-down and low-power mode; design review V1, V2) asks for lp's current ratio
to be chosen from a noise and gain budget at 2.4, 4 and 5 GHz, at tt and ss_bcs_hot, before any
circuit. This is that budget, on the core as drawn (lna_cg and lna_nc extracted) at the commit
that restored the cancellation (081ee0d).

How it was run: lna_bias's three mirror outputs that set the core's currents, P1 (M1's replica),
P2 (the aux pair's) and P4 (the combiner's), drawn r times as wide (finger width scaled, the other
branches untouched), in a scratch copy of the repository for each r; then `signoff sim
signoff/cinlna.toml ac noise stab feedcut --corner tt,ss_bcs_hot --samples 0` there. The ratio
scales M1, the aux pair and Mc together, so gma and gmc R1/Rs stay in step (the suppression row
holds); lna_bias's own branches (iref, the cascode and detector references) are not scaled. r = 1
is the sign-off run of 081ee0d.

| r | supply at tt (mA) | share of the full mode | NF tt 2.4 / 4 / 5 GHz (dB) | NF ss_bcs_hot 2.4 / 4 / 5 GHz (dB) | gain tt, worst (dB) | gain ss_bcs_hot, worst (dB) | S11 worst tt / ss_bcs_hot (dB) | K least tt / ss_bcs_hot | suppression least tt / ss_bcs_hot (dB) |
|---|---|---|---|---|---|---|---|---|---|
| 1.0 | 5.87 | 100 % | 3.91 / 3.59 / 3.83 | 5.27 / 4.92 / 5.20 | 16.73 | 14.47 | -9.26 / -9.41 | 4.68 / 5.52 | 6.11 / 6.58 |
| 0.7 | 4.43 | 75 % | 4.30 / 3.99 / 4.26 | 5.66 / 5.30 / 5.62 | 14.93 | 12.95 | -9.55 / -9.35 | 5.11 / 5.94 | 6.27 / 7.01 |
| 0.6 | 3.92 | 67 % | 4.51 / 4.21 / 4.51 | 5.90 / 5.55 / 5.89 | 14.03 | 12.13 | -9.54 / -9.21 | 5.34 / 6.20 | 6.30 / 7.11 |
| 0.5 | 3.40 | 58 % | 4.80 / 4.50 / 4.84 | 6.23 / 5.90 / 6.27 | 12.89 | 11.07 | -9.44 / -8.96 | 5.64 / 6.56 | 6.32 / 6.47 |

What it says:
- lp's power row (at most 60 % of the full mode's at tt) needs r at or below about 0.52: lna_bias's
  unscaled branches and the bias currents' share keep the supply above r times the full mode's.
- The specification's limits hold in lp at both corners down to r = 0.5: S11 -8.96 dB at worst
  (limit -7), gain 11.07 dB at ss_bcs_hot (limit 10), K 5.6 at least; the suppression even rises.
- NF does not: 6.27 dB at ss_bcs_hot and 4.84 dB at tt for r = 0.5, against the 5.5 dB target of
  the architecture; 5.5 dB at ss_bcs_hot would need r near 0.8, which the power row forbids. The
  target is to be listed with its best figure once the circuit exists (design review V2 foresaw
  6.0-6.3 dB).
- Choice for the circuit: r = 0.5, each of the mirrors' outputs P1, P2 and P4 split into two
  halves of whole fingers, one half switched off by lp, so that the ratio is exact and each replica
  sees the same current density in both modes: P1 2 + 2 and P4 3 + 3 fingers; P2's 7 fingers split
  no way in halves (3 + 4 gives the aux pair 0.43 or 0.57 of its current), so P2 is to be redrawn
  as 8 fingers (4 + 4) with the Mn replica's width restated for the full mode's current.

## As built (lna_bias with pd and lp)

- P1 and P4 are split as chosen (P1a, P1b 2 + 2 fingers; P4a, P4b 3 + 3), the halves P1b and P4b
  switched at the gate (a transmission gate from vpm, a pull-up to vdd in lp), where no current
  flows; a first cut with NMOS switches in the halves' drains starved them (docs/failures.md, 75).
- P2 is not redrawn: seven-plus-seven 1 um fingers ran 5 % high in the full mode (narrow-width
  effect against Mpm's 2 um fingers), so P2 keeps its seven 2 um fingers and lp doubles the aux
  pair's replica instead (a second two-finger Mnr2/Mncr2 switched in at its source): the same
  43.75 uA at half the density, so the aux pair runs at exactly half its current.
- Rp is split so that vbpc rises in lp (docs/failures.md, 77): at half current Mpc's |Vgs| falls
  and one fixed vbpc left it 6 mV from triode.
- Figures of the circuit (`signoff sim signoff/cinlna.toml ac noise stab power --samples 0
  --at lpmode=1`, every corner, core extracted): supply 3.31 mA at tt, 56.6 % of the full mode's
  power (row lp_power <= 60 %); S11 -8.57 dB at worst (ss_hot), gain 10.80 dB at worst (ss_hot),
  K 5.45 at least, |delta| 0.50 at most; NF 4.93 dB at tt and 6.36 dB at ss_bcs_hot, the
  architecture's 5.5 dB target missed at ss_bcs_hot, ss_hot (5.99), ff_hot_lo (5.93) and
  ff_hot_hi (5.57), with the attempts in docs/failures.md, 74 (best 6.21 dB at ss_bcs_hot with Mc
  at 2/3, 59.7 % of the power).
