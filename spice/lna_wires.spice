* lna_wires: estimated wire loads of cinlna-sg13's top-level nets, the routes between blocks that
* no drawn cell holds (the architecture, Layout: "Wire loads"; docs/layout.md, "Wire loads of the
* schematic cells and the top level"). One rule for every route: 0.1 fF per um (minimum-width
* Metal2-3 over substrate, both fringes and one neighbour, rounded up); lengths are route lengths
* along the floorplan sketch of docs/layout.md, rounded up to 50 um. One capacitor to vss a net.
* Kept in a subcircuit of its own so that an LVS netlist of lna_top can drop this one instance;
* the drawn core's own wiring (inside lna_cg and lna_nc) comes from its extraction instead.
.subckt lna_wires rfin rfout lx vbcg vbn vbnc vbpc vbc vbd din dout tp iref det_en s0 s1 s2 s3 pd lp
+ den vss
* pad to the core 100 um, and on to din's detector 50 um
cw_rfin rfin vss 15f
* core to the mixer's input device 100 um, and to dout's detector 50 um
cw_rfout rfout vss 15f
* core to the load choke LL, off the core 50 um
cw_lx lx vss 5f
* bias lines from lna_bias, south of the core, 150 um each
cw_vbcg vbcg vss 15f
cw_vbn vbn vss 15f
cw_vbnc vbnc vss 15f
cw_vbpc vbpc vss 15f
cw_vbc vbc vss 15f
* detector bias from lna_bias to both detectors 300 um
cw_vbd vbd vss 30f
* din's detector to lna_mux 200 um
cw_din din vss 20f
* dout's detector to lna_mux, which sits one row below it, 50 um
cw_dout dout vss 5f
* lna_mux to the tp pad 300 um
cw_tp tp vss 30f
* iref from the macro's south edge to lna_bias 100 um (not in the sketch: lna_bias sits at that edge)
cw_iref iref vss 10f
* det_en, lp and s0..s3 from lna_ctrl 200 um each (det_en to lna_bias, which gates it with pd)
cw_det_en det_en vss 20f
cw_s0 s0 vss 20f
cw_s1 s1 vss 20f
cw_s2 s2 vss 20f
cw_s3 s3 vss 20f
cw_lp lp vss 20f
* pd from the macro's south edge to lna_bias and on to lna_mux 300 um
cw_pd pd vss 30f
* den, det_en gated with pd, from lna_bias to both detectors along vbd 300 um
cw_den den vss 30f
.ends lna_wires
