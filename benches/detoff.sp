cinlna-sg13 detoff: what one lna_det draws with the test mode off (det_en = 0)
* Architecture, Test mode: "det_en powers both detectors (off, they draw nothing)". One lna_det,
* biased by lna_bias with det_en low (vbd held at 0 there), on a supply of its own (vddd, at vdd),
* so that its current is read alone: the leakage of its off devices, which grows most at the hot
* and fast corners. The current is read from a transient after settling, not from .op (a failed
* operating point silently turns into a transient one: the kit and tool notes). det_off_na is the
* mean current drawn from vddd over 1.5-2 us, in nA; the row det_off bounds it at every corner.
* rf is held at 0 through the matched pad's 50 ohm, as with no tone.
vdd vdd 0 {vdd}
vddd vddd 0 {vdd}
iref vdd iref 50u
vden den 0 0
xbias iref vbcg vbn vbnc vbpc vbc vbd den 0 0 bias_den vdd 0 lna_bias
xd rf vbd den dout vddd 0 lna_det
rterm rf 0 50
.control
set num_threads=1
save vddd#branch
tran 1n 2u
meas tran i_off avg i(vddd) from=1.5u to=2u
let det_off_na = -1e9*i_off
print det_off_na
.endc
.end
