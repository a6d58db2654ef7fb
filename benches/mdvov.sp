cinlna-sg13 testmode, Md's overdrive: the bound of design review F10 at the corner
* Design review F10, V5: det_out's gate amplitude at P2 is to stay at most 0.4 of the overdrive of
* lna_det's square-law device Md. Md takes its gate from vbd through Rg and has its
* source at vss; the cascode Mc holds its drain at ~0.4 V (xschem/lna_det.sch). lna_bias, as the
* LNA has it (iref = 50 uA, det_en high), gives vbd at the corner; a device of Md's geometry at
* that gate voltage and a drain at 0.4 V gives Id, and gm from +-1 mV on the gate: the overdrive
* is the effective 2 Id/gm. Md's model and geometry are not restated here: benches/testmode.sh
* copies them from lna_det's Md in the corner's netlist into the line marked MD_FROM_NETLIST. The
* whole LNA's .op can't stand in: with det_en high lna_det's held nodes h and hr have no DC path
* (docs/failures.md, 57). Run by benches/testmode.sh beside the transient.
vdd vdd 0 {vdd}
iref vdd iref 50u
vden den 0 {vdd}
xbias iref vbcg vbn vbnc vbpc vbc vbd den 0 0 bias_den vdd 0 lna_bias
vg g 0 0
vdm m 0 0.4
* Md as the corner's netlist has it: benches/testmode.sh writes its device and geometry here
xmd m g 0 0 MD_FROM_NETLIST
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
