# cinlna-sg13: layout plan, floorplan and wiring budget

What the drawn core must hold before it is drawn (the architecture, Layout), the floorplan from
which the wire loads of the schematic cells and the top-level nets are estimated, and the edge at
which lna_cg and lna_nc abut.

## Floorplan sketch (top level, not drawn yet)

```
        west                                                             east
  rfin pad --100 um--> [ lna_cg | lna_nc ] --out, 100 um--> mixer input device
     |   Ls (off core)     core ~ 200 x 120 um        |   LL (off core)
     +--50 um--> din detector              dout detector <--50 um--+
                 |                                     |
                 +------------- 200 um ----------> lna_mux --300 um--> tp pad
   lna_bias, south of the core: bias lines vbcg vbn vbnc vbpc vbc 150 um each;
   vbd 300 um to both detectors; det_en and s0..s3 from lna_ctrl 200 um
```

Lengths are route lengths along this sketch, rounded up to 50 um.

## Wire loads of the schematic cells and the top level

Until a cell is drawn, its schematic is simulated with estimated wire loads (specification;
the architecture, Layout: "Wire loads"). lna_cg and lna_nc carry none: they are being drawn, and
their extraction takes over. The estimates below are ideal capacitors to vss, outside the LVS
netlists: the top level's in their own subcircuit (spice/lna_wires.spice, instance xwires of
lna_top, which an LVS netlist drops), each schematic cell's beside its devices (Cw1, Cw2, ... in
xschem/lna_det.sch, xschem/lna_mux.sch, and xschem/lna_bias.sch).

**The rule: 0.1 fF per um of route, every net.** A minimum-width (0.2 um) Metal2 or Metal3 route
over field oxide, with both fringes and one neighbour. The kit's Magic extraction rules
($PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2-extract.tech, nominal style) give, per um of
route:

| part | Metal2 | Metal3 |
|---|---|---|
| area to substrate, 0.2 um wide (18.2 / 12.0 aF/um2) | 3.6 aF | 2.4 aF |
| fringe to substrate, both edges (34.8 / 31.4 aF/um each) | 69.6 aF | 62.7 aF |
| sidewall to one neighbour 2 um away (41.0 / 37.7 aF/um over the spacing) | 20.8 aF | 19.1 aF |
| sum | 94 aF | 84 aF |

rounded up to 0.1 fF/um. A neighbour at minimum spacing (0.21 um) on both sides would give
several times the sidewall term; long routes here run at relaxed spacing, and a route on a higher
metal gives less, so the rule errs high for most nets and low only for a tightly packed bus.
Lengths are rounded up to 10 um inside a cell and 50 um at the top level; a net's estimate is
0.1 fF x its length.

**Top level** (lengths along the floorplan sketch above; spice/lna_wires.spice):

| net | route | length (um) | C (fF) |
|---|---|---|---|
| rfin | pad to the core 100, on to din's detector 50 | 150 | 15 |
| rfout | core to the mixer's input device 100, to dout's detector 50 | 150 | 15 |
| lx | core to the load choke LL (off core) | 50 | 5 |
| vbcg, vbn, vbnc, vbpc, vbc | lna_bias to the core, each | 150 | 15 each |
| vbd | lna_bias to both detectors | 300 | 30 |
| din | din's detector to lna_mux | 200 | 20 |
| dout | dout's detector to lna_mux, one row below it (not in the sketch) | 50 | 5 |
| tp | lna_mux to the tp pad | 300 | 30 |
| iref | the macro's south edge to lna_bias (not in the sketch) | 100 | 10 |
| det_en, s0, s1, s2, s3 | lna_ctrl to lna_bias and lna_mux, each | 200 | 20 each |

vdd and vss carry none: a supply grid with its decoupling, driven by ideal sources in the benches.

**lna_det** (a cell of about 70 x 50 um: Cd 9.7, Ch 27 and Cdl 25 um squares with their plates,
Rl's 220 um, Rdl's 300 um and the divider's 440 um of rppd folded, Mt, Mf and the hv pair Ma-Mb
the widest rows):

| net | route | length (um) | C (fF) |
|---|---|---|---|
| rf | cell edge to Cd's top plate | 10 | 1 |
| g | Cd to Md's gate and Rg's head | 10 | 1 |
| m | Md to Mc and Mq2 | 10 | 1 |
| q | Mq1 (diode) to Mq2's gate and Mb's drain | 20 | 2 |
| s | the pair's sources to the tail Ms | 20 | 2 |
| h | Msw to Ch, Ma's gate | 20 | 2 |
| x | Rl, Mc's drain, Msw, Mf's gate | 40 | 4 |
| dout | Mf, Mt, to the cell edge | 20 | 2 |
| vc, vref | the divider to Mc's gate, to Mb's gate | 30 | 3 each |
| dl | Rdl to Cdl and the first inverter | 10 | 1 |
| azo | the second inverter to Msw's gate | 20 | 2 |
| det_en | cell edge to the footers, the divider's switch and Rdl | 30 | 3 |

vbd (Rg, Mt's and Ms's gates) carries the top-level line's load (lna_wires, 300 um).

**lna_mux** (about 70 x 30 um: four gates side by side, each 20 fingers of 5 um in NMOS and PMOS):

| net | route | length (um) | C (fF) |
|---|---|---|---|
| a0, a1, a2, a3 | cell edge to the gate's NMOS and PMOS drains | 20 | 2 each |
| s0 ... s3, sb0 ... sb3 | inverter to the gates of its transmission gate | 20 | 2 each |
| tp | across the four gates | 70 | 7 |

**lna_bias** (about 140 x 100 um: six replica branches side by side under one PMOS mirror row,
Cdd and the small MIMs beside them, the bias lines' large MIMs Cdcg, Cdnc and Cdpc, 36, 36 and
52 um square, in a row south of them; docs/failures.md, 54):

| net | route | length (um) | C (fF) |
|---|---|---|---|
| iref | Mref to Ms1 and to Ms2 at the vbpc branch | 60 | 6 |
| vpm | along the PMOS row, P1 to P5 and Mpm | 90 | 9 |
| vbcg, vbnc, vbpc | replica to its large MIM and the cell edge | 60 | 6 each |
| vbn, vbc, vbd | replica to the cell edge and its decoupling | 20 | 2 each |
| sr1, nr, sn, sp, p5 | inside one branch | 10 | 1 each |
| det_en | cell edge to the inverter | 10 | 1 |
| den_b | inverter to Psw and Mpd | 30 | 3 |

**What they move** (tt, `signoff sim signoff/cinlna.toml BENCH --corner tt --samples 0`, before and
after the wire loads): S11 worst -9.644 to -9.588 dB; gain worst 16.506 to 16.215 dB (at 5 GHz; 4
GHz 17.599 to 17.391 dB); NF worst 3.953 to 3.935 dB; K least 4.414 (the sign-off run at 4465980
that README.md cites; the circuit is unchanged since) to 4.471. The 15 fF on rfout lowers the output pole (gain
at 5 GHz); the 15 fF at rfin is 2 % of the 0.91 pF that rfin already carries at 2.4 GHz.

## The shared edge of the core

lna_cg sits west of lna_nc. In each cell's own coordinates the cell's outline (prBoundary) has its
lower edge at y = 0; the shared edge is lna_cg's east side and lna_nc's west side. Each net below
is drawn up to the shared edge in both cells on the same layer and y span, so that the shapes
touch when the cells abut (layout/lna_core.py places them so):

| net | layer | y span (um) | why |
|---|---|---|---|
| vss | Metal2 | 0 to 3 | the substrate-tie rail along the bottom of both cells |
| rfin | TopMetal1 | 8 to 14 | M1's source to the top plates of Cc_n and Cc_p: thick, far above the substrate |
| d | Metal3 | 20 to 22 | M1's drain and R1 to the top plate of Cc_c: narrow, short |
| vdd | Metal2 | 26 to 29 | R1 to the aux pair's PMOS sources |

## Which node takes each MIM's bottom plate

cap_cmim's bottom plate (Metal5, 0.6 um wider than the MIM all round) carries about 0.025 fF/um2
to the substrate (the kit and tool notes, Layout); the top plate (TopMetal1) almost none.

| MIM | size | bottom plate on | about | why |
|---|---|---|---|---|
| Cc_n | 26 x 26 um | gn | 19 fF | rfin already carries 0.91 pF at 2.4 GHz (budget 0.8 pF): on rfin it would cost S11 and NF; on Mn's gate (~0.25 pF) it lowers the Cc divider k by ~1 % |
| Cc_p | 39 x 39 um | gp | 41 fF | the same; Mp's gate (~0.45 pF) loses ~1.5 % of k |
| Cc_c | 14 x 14 um | gc | 6 fF | d sets the node-d pole (R1 C_d), gc is Mc's gate |
| Cx | 26 x 26 um | xa | 19 fF | xa is driven by the cascodes' high impedance and sees Cx's ~40 ohm at 4 GHz: 19 fF there loses < 2 % of the aux current; on out it would add to C_out, which LL peaks |
| Cg | 40 x 40 um | vss | 43 fF | an AC ground either way; vbcg keeps the top plate |

## Wiring budget per RF net (extracted wiring, devices' own capacitance excluded)

| net | budget (fF) | what it costs if exceeded |
|---|---|---|
| rfin | 30 (bottom plates excluded: none on rfin) | C at the pad: S11 at 2.4 and 5 GHz, the choke's loss and NF |
| d | 20 | node-d pole R1 C_d (R1 ~ 300 ohm: 20 fF is 6 ps) and the cancellation ratio at 5 GHz |
| gn | 30 (Cc_n's bottom plate included) | Cc divider k of Mn: aux gain, NF |
| gp | 50 (Cc_p's bottom plate included) | Cc divider k of Mp |
| gc | 15 (Cc_c's bottom plate included) | Mc's drive, the cancellation ratio |
| xa | 40 (Cx's bottom plate included) | aux current lost before Cx |
| out | 40 | C_out against LL's peaking: gain at 5 GHz |

signoff reports each drawn cell's extracted wiring as CELL.wiring_fF (the whole cell); the
per-net figures come from the extracted netlist (build/extracted/CELL.spice). Both are compared
with this budget in the section below once the cells are drawn.

## lna_nc as drawn (layout/lna_nc.py)

![lna_nc layout](lna_nc_layout.png)

Outline 132.6 x 72.6 um = 9,627 um2 (`signoff run signoff/lna_nc.toml`: lna_nc.area_um2; DRC
clean, LVS match, the aux_gain row met at tt, ss_hot and ff_cold). West, by the shared edge, the
combiner block: Mc by the vss rail (mirrored: its gate bar below, its drains' Metal2 straps rising
over its vss bus to a 1 um out bus), RL east of Mc at the same level (upper head on the out bus),
Cc_c over them where d enters (d meets its top plate within 7 um), Rb_c standing on Cc_c, and Cx
beside Cc_c, its top plate brought down to the one via stack from the out bus; out crosses the
rfin strip on a 1 um Metal2 riser. East, the stack as four single-PCell rows, Mn and Mnc under Mpc
and Mp, the rows offset by six fingers so that the drains of Mnc and Mpc line up and meet on
Metal2 straps at one Metal3 line (xa) between the cascodes' gate bars; the xa line runs west under
Cx to a via stack onto its bottom plate; n1 and p1 are Metal1 buses right between their rows; Rf
and Rb_n lie as poly bars under the stack; Cc_p and Cc_n over it, fed by one TopMetal1 spine from
the rfin strip in the gap between them. Mc has a dummy finger at each end (all terminals on vss,
dropped by LVS as shorted).

Wiring per net against the budget above, from `signoff extract signoff/lna_nc.toml lna_nc` and
`python3 python/cinlna/wiring.py build/extracted/lna_nc.spice --pairs NET ...` (a coupling
capacitor counts on both its nets; the whole cell: lna_nc.wiring_fF = 335.9 fF):

| net | budget (fF) | extracted (fF) | largest parts (fF) | gain it costs at 4 / 5 GHz (dB) |
|---|---|---|---|---|
| rfin | 30 | 30.0 | vss 16.1, gp 4.7, gn 2.7, out 2.1 | 0.06 / 0.07 |
| d | 20 (both cells) | 5.2 | vss 2.3, gc 1.6 | 0.07 / 0.08 |
| gn | 30 | 41.3 | vss 24.3 (Cc_n's bottom plate), n1 12.5 | 0.11 / 0.11 |
| gp | 50 | 60.3 | vss 19.7 (Cc_p's bottom plate), vdd 17.6, p1 14.9 | 0.14 / 0.15 |
| gc | 15 | 18.7 | vss 13.4, out 1.7, d 1.6 | 0.47 / 0.52 |
| xa | 40 | 71.9 | p1 26.1, n1 12.5, vss 11.8 (Cx's bottom plate) | 0.46 / 0.55 |
| out | 40 | 21.6 | vss 14.2, xa 2.3, rfin 2.1 | 0.48 / 0.56 |

The last column is what removing that net's wiring capacitors gives back to the whole LNA's
gain (`signoff sim signoff/cinlna.toml ac --corner tt --samples 0`, then
`python3 python/cinlna/wiring_cost.py build/signoff/cinlna.sim.ac lna_nc NET ...`); all of
lna_nc's wiring costs 1.61 dB at 4 GHz and 1.88 dB at 5 GHz. Per fF, out and gc cost about
0.025 dB, d 0.013, xa 0.006 and the gates of the aux pair 0.003, so the budget's weights do not
follow the gain: gn, gp and xa overrun their budgets for about a tenth of a dB each, while out
and gc, within or near theirs, cost the most. xa's overrun lies mostly in the cascodes' own
fingers: its couplings to p1 and n1 hardly moved when its Metal2 plate became straps
(docs/failures.md, 32). The bottom plates are where this table put them: Cx's, on xa, would cost
about four times as much per fF on out, and Cc_n's and Cc_p's cost little on the gates. rfin's
2.1 fF to out counts about seven times at the pad (out swings about -6 rfin): it is the residue
of the rfin strip's crossing of the combiner block (docs/failures.md, 33).

## lna_cg as drawn, and the core whole

lna_cg (layout/lna_cg.py; docs/lna_cg.md has the drawing): M1's row of 80 fingers with a dummy at
each end, sources down to a Metal2 bus under rfin's TopMetal1, drains up to a Metal2 bus and a
Metal3 riser to R1, Cg above the row with its bottom plate on vss. From `signoff extract
signoff/lna_cg.toml lna_cg` and `python3 python/cinlna/wiring.py build/extracted/lna_cg.spice`
(lna_cg.wiring_fF = 62.7 fF):

| net | budget (fF) | extracted (fF) | largest parts (fF) |
|---|---|---|---|
| rfin | 30 (lna_nc's side takes its own 30) | 29.1 | vss 13.3, vbcg 8.2, d 7.6 |
| d | 20 (both cells) | 19.6 | vss 7.7, rfin 7.6, vbcg 3.8 |

d's two halves add to 24.8 fF (19.6 here, 5.2 in lna_nc), 4.8 fF over its budget of 20 for the
whole net.

The core whole (layout/lna_core.py; `signoff run signoff/lna_core.toml`): 188.1 x 72.6 um, 13,656
um2 (0.0137 mm2, inside the 0.04 mm2 of the architecture's budget). Its extracted wiring,
lna_core.wiring_fF = 397.8 fF, against the leaves' sum 62.7 + 335.9 = 398.6 fF: the shared edge
adds no coupling that the two cells alone do not already hold (the pieces of rfin, d, vdd and vss
that meet there are each one cell's). DRC is clean across the edge and the core matches
spice/lna_core.spice with the leaves' netlists in LVS.

![the core as drawn: lna_cg west, lna_nc east](lna_core_layout.png)
