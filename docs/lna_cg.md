# lna_cg: the common-gate input stage, drawn

The west cell of the core (the architecture, Cells and ports; docs/layout.md). Each figure below
says whether it is on the schematic or on the extraction, and the command that made it.

## Circuit

Ports rfin d vbcg vdd vss (xschem/lna_cg.sch, `make netlist`):

| device | size | why (the schematic's notes) |
|---|---|---|
| M1 sg13_lv_nmos | w 64 um, l 0.13 um, 80 fingers of 0.8 um | 2.1 mA at tt; gm1 ~ 18 mS with gmb, Rin with R1 and ro1; its Cgs is part of the 0.8 pF at rfin (F1) |
| R1 rppd | w 4 um, l 4.4 um, b 0 (~300 ohm) | Rs/R1 noise term ~ 0.17, d ~ 0.6 V at tt; R1 C_d keeps the node-d pole above 8 GHz |
| Cg cap_cmim | 40 x 40 um (2.4 pF) | holds M1's gate at AC ground, below 28 ohm at 2.4 GHz |

![lna_cg schematic](lna_cg_sch.png)

`make docs/lna_cg_sch.png` draws it (xschem, xschem/svg_inline.py, ImageMagick).

## Layout

`make layout` runs layout/lna_cg.py (the kit's PCells nmos, rppd, cmim, ptap1, via_stack, wired
by hand) and writes build/layout/lna_cg.gds; `make docs/lna_cg_layout.png` draws the picture.
Outline (prBoundary) 55.5 x 65.5 um, 3635 um2.

![lna_cg layout](lna_cg_layout.png)

- M1 in one row of 80 fingers with a dummy finger at each end (gate, source and drain on vss;
  the LVS drops them as shorted dummies). Sources leave the row downward to a Metal2 bus under
  rfin's TopMetal1 (nine via stacks up), drains upward to a 2 um Metal2 bus and a 2.5 um
  Metal3 riser to R1; the gate is a poly strap under the row with a contact and a Via1 under
  every drain column, joined by a Metal2 bus that runs west to vbcg's riser.
- A ptap row under the vss rail (Metal2, y 0-3): every N+ area is within 11 um of it (LU.b).
- R1 upright, current along y, d head at y 20, vdd head at y 25 (as RL in lna_nc).
- Cg at the top: top plate (TopMetal1) vbcg, bottom plate (Metal5) vss, so its plate-to-
  substrate capacitance lands on an AC ground.
- The shared edge (east): vss Metal2 y 0-3, rfin TopMetal1 y 8-14, d Metal3 y 20-22, vdd Metal2
  y 26-29, each drawn to the outline. rfin's port toward the pad: TopMetal1 at the west edge,
  y 8-14. Port labels: rfin, vbcg on TopMetal1 (126/25), d on Metal3 (30/25), vdd and vss on
  Metal2 (10/25).

## Sign-off of the block

`signoff run signoff/lna_cg.toml` (corners tt; ss_hot 1.08 V 85 C; ff_cold 1.32 V -40 C):
`SIGNOFF PASS lna_cg: 5 passed; not applicable: lef, rebuilt, goals, faults`. DRC: no
violation (the kit's KLayout deck; density and antennas not run). LVS: 3 devices and 5 ports
match. Extraction: lna_cg.wiring_fF = 62.7 fF.

Wiring capacitance per net against the budget of docs/layout.md (extracted, devices' own
capacitance excluded; `signoff extract signoff/lna_cg.toml lna_cg`, the sum of each net's
lines in build/extracted/lna_cg.spice):

| net | extracted (fF) | budget (fF) | its parts (fF) |
|---|---|---|---|
| rfin | 29.1 | 30 | vss 13.3, vbcg 8.2, d 7.6 |
| d | 19.6 | 20 | vss 7.7, rfin 7.6, vbcg 3.8, R1's body 0.4 |
| vbcg | 30.1 | (AC ground) | vss 18.1, rfin 8.2, d 3.8 |

The row on the block alone, its bench benches/cg_rin.sp: lna_cg with rfin to vss through Ls
(ind_q 4 nH, Q 8), vbcg from a copy of lna_bias's M1 replica (one finger over 80 x R_Ls, F12) fed
by an ideal 25 uA, d loaded by 60 fF (Cc_c in series with Mc's gate and lna_nc's share of d's
wiring), a 50 ohm port through a DC block. Limit 45-95 ohm (its argument is in
signoff/lna_cg.toml: the pad's resistance held to 35-65 ohm with the aux stage's 5-6 mS beside it).

| corner | M1 (mA) | Rin at 4 GHz, schematic (ohm) | Rin, extracted (ohm) | A1 = v(d)/v(rfin), schematic | A1, extracted |
|---|---|---|---|---|---|
| tt | 1.97 | 63.2 | 63.8 | 3.84 | 3.59 |
| ss_hot | 1.85 | 71.7 | 72.1 | 3.58 | 3.33 |
| ff_cold | 2.07 | 56.5 | 57.3 | 4.02 | 3.77 |

Schematic: `signoff sim signoff/lna_cg.toml cg_rin --corner C --samples 0 --schematic`;
extracted: the run above. The extraction's ~20 fF on d costs A1 0.25 (node-d pole).

## In the whole LNA

With a `[[cell]]` entry for lna_cg (`layout = "build/layout/lna_cg.gds"`, `parasitics = "c"`)
added to signoff/cinlna.toml, `signoff sim signoff/cinlna.toml ac --corner C --samples 0`:

| corner | s11_max_db, schematic | extracted lna_cg | gain_min_db, schematic | extracted lna_cg |
|---|---|---|---|---|
| tt | -9.64 | -9.55 | 16.51 | 16.11 |
| ss_hot | -10.21 | -9.99 | 14.55 | 14.14 |
| ff_cold | -8.67 | -8.68 | 17.95 | 17.56 |

C at rfin at 2.4 GHz rose from 909 to 921 fF at tt (ac, cin_2g4_ff). Stability, the same way
(`signoff sim signoff/cinlna.toml stab --corner C --samples 0`): k_min 4.68 at tt and 4.27 at
ff_cold with lna_cg extracted (4.41 and 4.03 on the schematic), delta_max 0.301 and 0.283
(0.302 and 0.283). These figures are of lna_cg alone extracted, before lna_nc was drawn. The
noise bench named devices then and could not run on an extraction (docs/failures.md, 29); it no
longer does, and signoff/cinlna.toml now simulates both leaves' extraction in every row (the
README's results table).
