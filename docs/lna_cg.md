# lna_cg: the common-gate input stage, drawn

The west cell of the core (the architecture, Cells and ports; docs/layout.md). Each figure below
says whether it is on the schematic or on the extraction, and the command that made it.

## Circuit

Ports rfin d vbcg vdd vss (xschem/lna_cg.sch, `make netlist`):

| device | size | why (the schematic's notes) |
|---|---|---|
| M1 sg13_lv_nmos | w 64 um, l 0.13 um, 80 fingers of 0.8 um | 2.1 mA at tt; gm1 ~ 18 mS with gmb, Rin with R1 and ro1; its Cgs is part of the 0.8 pF at rfin (F1) |
| R1 rppd | w 4 um, l 5.0 um, b 0 (~340 ohm) | the Rs/R1 noise term; gmc R1 = gma Rs with the 13 um combiner (docs/failures.md, 69); d 0.494 V at tt, 0.408 V at ss_hot |
| Cg cap_cmim | 40 x 40 um (2.4 pF) | holds M1's gate at AC ground, below 28 ohm at 2.4 GHz |

![lna_cg schematic](lna_cg_sch.png)

`make docs/lna_cg_sch.png` draws it (xschem, xschem/svg_inline.py, ImageMagick).

## Layout

`make layout` runs layout/lna_cg.py (the kit's PCells nmos, rppd, cmim, ptap1, via_stack, wired
by hand) and writes build/layout/lna_cg.gds and its DC route list build/layout/lna_cg.routes.json;
`make docs/lna_cg_layout.png` draws the picture. Outline (prBoundary) 54.3 x 65.5 um, 3557 um2.

![lna_cg layout](lna_cg_layout.png)

- M1 in one row of 80 fingers with a dummy finger at each end (gate, source and drain on vss,
  dropped by LVS as shorted dummies), inside a closed ptap ring tied to the vss rail and to a vss
  strap on the west side (the farthest N+ point 4.2 um from a tie, LU.b 20 um).
- Sources down to a 1.7 um Metal2 bus that leaves by three stacks to rfin's TopMetal1 at the
  row's west end (none over the row); the gate bus below with a contact every fourth drain
  column; drains up to a Metal2 bus that widens eastward (0.8, 1.35, 2 um) as its current builds
  up, then a 2 um Metal3 riser into R1's d head right above the bus's east end.
- R1 upright (current along y), d head at y 20.3, vdd head at y 25.9 on the vdd strap (Metal2,
  y 26-29), which a 3.4 um Metal4 riser feeds from the south edge.
- Cg over the west part: top plate (TopMetal1) vbcg, bottom plate (Metal5) vss.
- Ports on the outline: rfin on TopMetal1 at the west edge (y 8.0-10.3) and at the shared east
  edge (y 8-14); d Metal3 y 20-22, vdd Metal2 y 26-29 and vss Metal2 y 0-3 at the shared edge;
  vss (the rail), vbcg (Metal3, x 3.0-4.0) and vdd (Metal4, x 49.8-53.2) on the south edge.
- Every DC route sized for the highest-current corner (docs/layout.md, Current density): the
  worst, the vdd riser, at 80 % of its limit with M1's and the aux stack's currents of the
  sign-off run of 081ee0d.

## Sign-off of the block

`signoff run signoff/lna_cg.toml` (corners tt; ss_hot 1.08 V 85 C; ff_cold 1.32 V -40 C), in
`.ci/run` on a fresh clone of 081ee0d: SIGNOFF PASS (DRC with the kit's KLayout deck, density
and antennas not run; LVS: 3 devices and 5 ports match; the rin row; the planted fault
tests/faults/cg_r1_via_missing.patch refused by LVS). Extraction: lna_cg.wiring_fF = 61.0 fF;
per net (`signoff extract signoff/lna_cg.toml lna_cg`, then `python3 python/cinlna/wiring.py
build/extracted/lna_cg.spice --pairs rfin d`): rfin 23.1 fF (vss 9.5, d 7.1, vbcg 5.8, vdd
0.7) against lna_cg's share of 15, d 18.1 fF (rfin 7.1, vss 7.1, vbcg 2.9, vdd 0.7) against 12
(docs/layout.md; signoff/pending, wiring_budget). The d-rfin 7.1 fF is M1's own source and drain
strips side by side, the same for any routing.

The row on the block alone, its bench benches/cg_rin.sp: lna_cg with rfin to vss through Ls
(ind_q 4 nH, Q 8), vbcg from a copy of lna_bias's M1 replica (one finger over 80 x R_Ls, F12) fed
by an ideal 25 uA, d loaded by 60 fF (Cc_c in series with Mc's gate and lna_nc's share of d's
wiring), a 50 ohm port through a DC block. Limit 45-95 ohm (its argument is in
signoff/lna_cg.toml: the pad's resistance held to 35-65 ohm with the aux stage's 5-6 mS beside it);
the same run gives 58.76 ohm at ff_cold and 58.8-74.9 ohm over its three corners.

## In the whole LNA (the first drawing, before lna_nc was drawn)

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
