* dut.spice: the device under test as every bench of cinlna-sg13 sees it (the architecture,
* Cells and ports): lna_top from {vdd}, iref = 50 uA drawn from vdd, 100 fF of pad and ESD at
* rfin, the mixer_load at the output, the tester's 1 Mohm || 10 pF at tp. The bench drives rfin
* from 50 ohm and sets det_en and s0..s3 (nodes den, sel0..sel3).
.include spice/ind_q.spice
.include spice/lna_core.spice
.include spice/lna_wires.spice
.include spice/lna_top.spice
.include benches/mixer_load.spice
vdd vdd 0 {vdd}
iref vdd iref 50u
cpad rfin 0 100f
xlna rfin out tp iref den sel0 sel1 sel2 sel3 vdd 0 lna_top
xmix out 0 mixer_load
rtp tp 0 1meg
ctp tp 0 10p
