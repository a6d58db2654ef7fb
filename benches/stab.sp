cinlna-sg13 stab: Rollett K and |delta| from 1 to 8 GHz
* Port 1 at the pad, port 2 at the output with the mixer load inside the two-port. Each port sits
* behind an ideal DC block, so the operating point is the ac bench's (design review F2): the
* op voltages printed here must equal ac's.
.include benches/dut.spice
vp1 p1 0 dc 0 ac 1 portnum 1 z0 50
cb1 p1 rfin 1
vp2 p2 0 dc 0 ac 0 portnum 2 z0 50
cb2 p2 out 1
vden den 0 0
vs0 sel0 0 0
vs1 sel1 0 0
vs2 sel2 0 0
vs3 sel3 0 0
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let op_rfin = v(rfin)
let op_d = v(xlna.xcore.d)
let op_xa = v(xlna.xcore.xnc.xa)
let op_out = v(out)
let op_i_m1_ma = 1e3*i(l.xlna.xls.l1)
* the combiner's current is the load choke's
let op_i_mc_ma = 1e3*i(l.xlna.xll.l1)
let op_i_vdd_ma = -1e3*i(vdd)
print op_rfin op_d op_xa op_out op_i_m1_ma op_i_mc_ma op_i_vdd_ma
sp lin 141 1e9 8e9
wrdata stab.dat s_1_1 s_2_1 s_1_2 s_2_2
.endc
.end
