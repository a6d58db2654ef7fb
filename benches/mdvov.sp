cinlna-sg13 testmode, Md's overdrive: the bound of design review F10 at the corner
* Design review F10: det_out's gate amplitude at P2 is to stay at most half of the overdrive of
* lna_det's square-law device Md. Md (8/0.5 um) takes its gate from vbd through Rg and has its
* source at vss; the cascode Mc holds its drain at ~0.4 V (xschem/lna_det.sch). lna_bias, as the
* LNA has it (iref = 50 uA, det_en high), gives vbd at the corner; a device of Md's geometry at
* that gate voltage and a drain at 0.4 V gives Id, and gm from +-1 mV on the gate: the overdrive
* is the effective 2 Id/gm. The whole LNA's .op can't stand in: with det_en high lna_det's hold
* node h has no DC path (docs/failures.md, 57). Run by benches/testmode.sh beside the transient.
vdd vdd 0 {vdd}
iref vdd iref 50u
vden den 0 {vdd}
xbias iref vbcg vbn vbnc vbpc vbc vbd den vdd 0 lna_bias
vg g 0 0
vdm m 0 0.4
xmd m g 0 0 sg13_lv_nmos w=8u l=0.5u ng=4 m=1
.control
set num_threads=1
op
let vbd_v = v(vbd)
alter vg dc = op1.vbd_v - 1m
op
let ilo = -i(vdm)
alter vg dc = op1.vbd_v + 1m
op
let ihi = -i(vdm)
alter vg dc = op1.vbd_v
op
let md_id_ua = -1e6*i(vdm)
let md_gm_us = 1e6*(op3.ihi - op2.ilo)/2m
let md_vov_mv = 2e3*md_id_ua/md_gm_us
let md_vbd_v = op1.vbd_v
print md_vbd_v md_id_ua md_gm_us md_vov_mv
.endc
.end
