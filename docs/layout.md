# cinlna-sg13: layout plan, floorplan and wiring budget

What the drawn core must hold before it is drawn (the architecture, Layout), the floorplan from
which the wire loads of the schematic cells and the top-level nets are estimated, and the edge at
which lna_cg and lna_nc abut.

## Floorplan sketch (top level, not drawn yet)

```
        west                                                               east
  rfin pad --100 um--> rfin [ lna_cg | lna_nc ] out --100 um--> mixer input device
     |   Ls (off core)        core 162 x 73 um          |
     +--50 um--> din detector     |  |  |  ||||    |  | +--50 um--> dout detector
                 |           vbcg vdd  lx vbc vbnc vbpc vbn vdd   (south edge; vss rail all along)
                 |                 LL (off core) to lx; lna_bias south of the core
                 +------------- 200 um ----------> lna_mux --300 um--> tp pad
   bias lines vbcg vbn vbnc vbpc vbc from lna_bias 150 um each, up to the core's south pins;
   vbd 300 um to both detectors; det_en and s0..s3 from lna_ctrl 200 um
```

The core's pins are where the table "Ports on the outline" below puts them: rfin on the west
edge, out on the east edge, everything else on the south edge, where lna_bias and the load choke
will meet them. Lengths are route lengths along this sketch, rounded up to 50 um.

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
to the substrate (the kit and tool notes, Layout); the top plate (TopMetal1) almost none. Where a
plate goes follows the gain each fF of a node costs, measured below (4 GHz, tt).

| MIM | size | bottom plate on | about | why |
|---|---|---|---|---|
| Cc_n | 26 x 26 um | gn | 19 fF | on rfin it would cost S11 and NF at the pad (rfin carries 0.85 pF at 2.4 GHz); gn costs 0.004 dB/fF |
| Cc_p | 39 x 39 um | gp | 41 fF | the same; gp costs 0.002 dB/fF |
| Cc_c | 14 x 14 um | d | 6 fF | d costs 0.012-0.014 dB/fF, gc (Mc's gate) 0.023: the schematic lists gc first, so the top plate is gc (LVS takes a MIM's first node as its top plate) |
| Cx | 26 x 26 um | xa | 19 fF | xa costs 0.007 dB/fF, out 0.023 |
| Cg | 40 x 40 um | vss | 43 fF | an AC ground either way; vbcg keeps the top plate |

## Wiring budget per RF net, and what a fF costs

The budget (the architecture, Layout: rfin 30 fF, the other nets as first set here) is extracted
wiring, devices' own capacitance excluded, a coupling capacitor counting on both its nets; a net
that both leaves hold (rfin, d) has one budget for the whole net, shared out below. The cost
column is measured, not estimated: the gain at 4 GHz that removing the net's wiring capacitors
gives back to the whole LNA at tt (`signoff sim signoff/cinlna.toml ac --samples 0`, core
extracted, then `python3 python/cinlna/wiring_cost.py RUN CELL NET ...`), divided by the net's
extracted fF. An overrun is listed in signoff/pending with its figure, never absorbed by raising
the budget (design review T8).

| net | budget (fF) | lna_cg / lna_nc share | extracted (fF) | gain it costs at 4 / 5 GHz (dB) | dB per fF at 4 GHz | status |
|---|---|---|---|---|---|---|
| rfin | 30, bottom plates excluded | 15 / 15 | 23.1 + 16.0 = 39.1 | 0.085 + 0.019 = 0.10 / 0.13 | 0.004 (lna_cg), 0.001 (lna_nc) | over by 9.1 fF |
| d | 20 | 12 / 8 | 18.1 + 6.6 = 24.7 | 0.21 + 0.07 = 0.28 / 0.36 | 0.012 (lna_cg), 0.011 (lna_nc) | over by 4.7 fF |
| gn | 30, Cc_n's bottom plate included | - / 30 | 46.5 | 0.17 / 0.17 | 0.004 | over by 16.5 fF |
| gp | 50, Cc_p's bottom plate included | - / 50 | 57.1 | 0.10 / 0.11 | 0.002 | over by 7.1 fF |
| gc | 15, Cc_c's top plate only now | - / 15 | 11.7 | 0.29 / 0.32 | 0.024 | met |
| xa | 40, Cx's bottom plate included | - / 40 | 69.5 | 0.46 / 0.69 | 0.007 | over by 29.5 fF |
| out | 40, its route to the east edge included | - / 40 | 26.4 | 0.60 / 0.84 | 0.023 | met |

Extracted figures: `signoff extract signoff/lna_cg.toml lna_cg` and `signoff extract
signoff/lna_nc.toml lna_nc`, then `python3 python/cinlna/wiring.py build/extracted/CELL.spice
--pairs NET ...`; the costs from the ac run at tt of the same layouts (all of lna_nc's wiring
1.55 dB at 4 GHz and 2.14 dB at 5 GHz, all of lna_cg's 0.22 and 0.27 dB). Per fF, out and gc
cost the most (0.023-0.024 dB), then d (0.012), xa (0.007), gn and rfin in lna_cg (0.004), gp
(0.002) and rfin in lna_nc (0.001): the first budget's weights (gn 30, gp 50, xa 40 against gc
15 and out 40) follow the gain poorly, so the overruns on gn, gp and xa cost 0.06, 0.01 and 0.21
dB at 4 GHz while gc and out, within budget, cost the most. What the overruns are made of: rfin's
and d's mostly M1's own finger metal (d to rfin 7.1 fF, the 80 source and drain strips side by
side: no routing moves it), the rest d's riser and R1's head and rfin's stacks to TopMetal1; gn's
and gp's the MIM plates' 26 and 18 fF to vss and their couplings to n1, p1 and vdd inside the
PCell rows; xa's the cascodes' own fingers (26.1 fF to p1, 12.5 to n1, unchanged by three
drawings: docs/failures.md, 32).

## Ports on the outline (design review T9)

Every port of each drawn cell reaches its outline on a stated layer and side, labelled on its
shape at the edge, so that the extraction counts every route to the edge and the top level meets
each pin there (the architecture, Layout: rfin west, out east toward the mixer, lx, the bias
lines, vdd and vss south). Coordinates are each cell's own (outline's lower-left corner at 0, 0);
in the core lna_nc sits 54.3 um east of lna_cg.

| port | cell | edge | layer | span (um) | in the core (um) |
|---|---|---|---|---|---|
| rfin | lna_cg | west | TopMetal1 | y 8.0-10.3 | west, y 8.0-10.3 |
| vss | both | south (the rail) | Metal2 | y 0-3 along the whole edge | south, x 0-162.3 |
| vbcg | lna_cg | south | Metal3 | x 3.0-4.0 | south, x 3.0-4.0 |
| vdd | lna_cg | south | Metal4 | x 49.8-53.2 | south, x 49.8-53.2 |
| lx | lna_nc | south | Metal3 | x 22.6-24.6 | south, x 76.9-78.9 |
| vbc | lna_nc | south | Metal3 | x 25.0-25.6 | south, x 79.3-79.9 |
| vbnc | lna_nc | south | Metal3 | x 30.0-30.6 | south, x 84.3-84.9 |
| vbpc | lna_nc | south | Metal3 | x 31.2-31.8 | south, x 85.5-86.1 |
| vbn | lna_nc | south | Metal3 | x 81.84-82.44 | south, x 136.14-136.74 |
| vdd | lna_nc | south | Metal3 | x 104.2-107.2 | south, x 158.5-161.5 |
| out | lna_nc | east | TopMetal1 | y 6.6-8.4 | east, y 6.6-8.4 |
| rfin, d, vdd, vss | both | the shared edge | as its table above | | inside the core |

d is an inner net of the core (spice/lna_core.spice): it joins the two leaves at their shared
edge and goes nowhere else; it keeps its label for the benches' probes. Both leaves bring vdd to
the south edge, so the top level's supply reaches each cell directly; lna_cg's vdd riser and the
shared vss rail are drawn for both cells' currents.

## Substrate-tap rings and dummies (design review T9)

A closed ptap ring (Activ under pSD with contacts and Metal1, on vss) stands around M1 in lna_cg,
around Mc, and around the aux stack's four rows in lna_nc; the stack's NWell is tied to vdd by
the ntap in its vdd bus. Every multi-finger row has a dummy finger at each end with all its
terminals on the rail (M1, Mn, Mnc and Mc on vss, Mpc and Mp on vdd), which LVS drops as shorted.
The farthest N+ point from a tie: 4.2 um in lna_cg, 6.0 um in lna_nc (layout/rules.py, LU.b: 20
um).

## Current density (design review T7)

Each leaf's layout script writes its DC route list (build/layout/CELL.routes.json, generated with
the GDS): every rail, bus, riser, strap group, via array and resistor head that carries DC, a
metal route by a segment across it, a cut route by a box around its cuts, with the current it
carries (m1, mc, aux or their sum) and its share. layout/rules.py checks each against the kit's
process specification (Maximum Current Densities, 11 years at 105 C: Metal1 1 mA/um, Metal2-5 2
mA/um, TopMetal1 15 mA/um, Cont 0.3 mA, Via1-4 0.4 mA, TopVia1 1.4 mA a cut; the bar contact of
an rppd head counted as the minimum contacts that fit along it) with the currents read from the
sign-off run's ac bench, the largest over its corners and samples (`make density`, run by `make
test` after the sign-off runs; known-answer tests in tests/test_rules.py). rppd's own 1.2 mA/um
of width is a hand check: R1 and RL are 4 um wide (4.8 mA) for at most 2.42 and 1.35 mA. The
figures of the last sign-off run are in docs/results.md.

## lna_nc as drawn (layout/lna_nc.py)

![lna_nc layout](lna_nc_layout.png)

Outline 108.0 x 72.6 um = 7,841 um2 (`signoff run signoff/lna_nc.toml`: lna_nc.area_um2; DRC
clean, LVS match, the aux_gain row met at tt, ss_hot and ff_cold). South-west, the combiner: Mc
(26 fingers of 0.5 um, a dummy at each end) in its own tap ring, gate bar below, its drains'
straps rising over its vss bus (the ring's upper side) to a 1.2 um out bus; RL east of it, its lx
head straight down to the south edge; Rb_c lying over the out bus; Cc_c above, where d enters (d
reaches its bottom plate within 6 um of the shared edge). rfin rises along the west edge straight
into Cc_p's top plate, with a short bridge to Cc_n's. Middle and east, the stack's four rows,
each with a dummy finger at both ends, in one tap ring whose lower side is the 2 um vss bus. out
leaves the combiner as one TopMetal1 line to the east edge and rises there to Cx's top plate; Cx
(bottom plate xa) sits over the stack's east end, Cc_n (gn) set high beside it so that their
plates face over 13 um only, 8.4 um apart. The whole cell's extracted wiring: lna_nc.wiring_fF =
339.0 fF.

## lna_cg as drawn (layout/lna_cg.py)

![lna_cg layout](lna_cg_layout.png)

Outline 54.3 x 65.5 um = 3,557 um2 (`signoff run signoff/lna_cg.toml`; DRC clean, LVS match, the
rin row met). M1's row of 80 fingers with a dummy at each end inside its tap ring; sources down
to a 1.7 um Metal2 bus, which leaves by three stacks to rfin's TopMetal1 at the row's west end
(none over the row: TopMetal1 over the fingers added 2-3 fF to rfin); the gate bus below with a
contact every fourth drain column; drains up to a Metal2 bus that widens eastward (0.8, 1.35, 2
um) as its current builds up, to a Metal3 riser into R1's d head right above the bus's east end
(d's DC path 7 um long). R1 upright, its vdd head on the vdd strap (Metal2 y 26-29), fed from the
south edge by a 3.4 um Metal4 riser; Cg over the west part, bottom plate on vss. lna_cg.wiring_fF
= 61.0 fF.

## The core whole

layout/lna_core.py abuts the two leaves (`signoff run signoff/lna_core.toml`): 162.3 x 72.6 um,
11,783 um2 (0.0118 mm2, inside the architecture's 0.04 mm2), DRC clean across the shared edge,
LVS against spice/lna_core.spice with the leaves' netlists, its extracted wiring lna_core.wiring_fF
= 399.4 fF against the leaves' sum 61.0 + 339.0 = 400.1 fF, and the core_gain row. The core_ac bench prints
A1 = v(d)/v(rfin) at 2.4, 4 and 5 GHz and the pole that A1's lag at 4 GHz reads as: at tt 4.25 at
-20.5 deg, 3.74 at -31.2 deg and 3.45 at -35.5 deg, 24 ps (6.6 GHz); by the same reading the
previous core's was 25 ps, so the lag was not cut but matched (docs/failures.md, 69).

![the core as drawn: lna_cg west, lna_nc east](lna_core_layout.png)
