* lna_core: the drawn core of cinlna-sg13, lna_cg and lna_nc abutted (the architecture, Cells and
* ports). Transistors, rppd and cap_cmim only, no ideal element: the level that is laid out and
* compared in LVS. The chokes stay outside (ind_q in lna_top). d, the common-gate drain, is an
* inner net of the core (labelled in both leaves at their shared edge), not a port: benches probe
* it as xcore.d.
.subckt lna_core rfin out lx vbcg vbn vbnc vbpc vbc vdd vss
xcg rfin d vbcg vdd vss lna_cg
xnc rfin d out lx vbn vbnc vbpc vbc vdd vss lna_nc
.ends lna_core
