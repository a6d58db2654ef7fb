# cinlna-sg13: layout plan, floorplan and wiring budget

What the drawn core must hold before it is drawn (architecture.md, Layout), the floorplan from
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
to the substrate (kit-and-tools.md, Layout); the top plate (TopMetal1) almost none.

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
