* dut.spice: the device under test as every bench of cinlna-sg13 sees it (the architecture,
* Cells and ports): lna_top from {vdd}, iref = 50 uA drawn from vdd, 100 fF of pad and ESD at
* rfin, the mixer_load at the output, the tester's 1 Mohm || 10 pF at tp. The bench drives rfin
* from 50 ohm and sets det_en and s0..s3 (nodes den, sel0..sel3); pd is low (node pdn) and lp is
* the parameter lpmode (0 full mode, 1 low-power mode; a row's at = {lpmode = 1} runs a bench in
* lp).
* iref is the receiver's reference: a current source from vdd with ~0.2 V of compliance (its
* current falls to 0 as iref's pin nears vdd), so that it draws nothing once lna_bias opens its
* branch in pd rather than forcing 50 uA into an open node; iref_on (1 on, 0 off) switches it.
.param lpmode=0
.include spice/ind_q.spice
.include spice/lna_core.spice
.include spice/lna_wires.spice
.include spice/lna_top.spice
.include benches/mixer_load.spice
vdd vdd 0 {vdd}
viref_on iref_on 0 1
biref vdd iref i = 50u*v(iref_on)*(1 - exp(-max(v(vdd,iref), -0.1)/0.05))
vpd pdn 0 0
vlp lpn 0 {lpmode*vdd}
cpad rfin 0 100f
xlna rfin out tp iref pdn den sel0 sel1 sel2 sel3 lpn vdd 0 lna_top
xmix out 0 mixer_load
rtp tp 0 1meg
ctp tp 0 10p
