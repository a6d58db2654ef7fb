cinlna-sg13 ac: S11 and voltage gain from the pad into the mixer load, 1-8 GHz
* Figures (measure.py ac): s11_max_db, gain_min_db, gain_4g_db and friends over 2.4-5 GHz;
* op voltages of rfin, d, xa, out and M1's current, as stab prints them (F2); the capacitance
* and resistance the LNA puts at the pad (F1, F12).
.include benches/dut.spice
vs src 0 dc 0 ac 1
rs src s1 50
* DC block: the source carries no DC, so the operating point is stab's (F2)
cb s1 rfin 1
* Sense copies for the saturation margins: one finger of each signal-path device (its finger
* width and length), every terminal held by a VCVS at the voltage of the net that the device's
* own terminal sits on (ports and the layout's labelled inner nets xa, n1, p1, gn, gp, gc), so
* each copy is biased as the device and loads nothing (PSP's PMOS reports vds and vdss positive).
.subckt sense_n d g s b w=1u
ed dd 0 d 0 1
eg gg 0 g 0 1
es ss 0 s 0 1
eb bb 0 b 0 1
xm dd gg ss bb sg13_lv_nmos w={w} l=0.13u ng=1 m=1
.ends sense_n
.subckt sense_p d g s b w=1u
ed dd 0 d 0 1
eg gg 0 g 0 1
es ss 0 s 0 1
eb bb 0 b 0 1
xm dd gg ss bb sg13_lv_pmos w={w} l=0.13u ng=1 m=1
.ends sense_p
xsm1 xlna.xcore.d xlna.vbcg rfin 0 sense_n w=0.8u
xsmn xlna.xcore.xnc.n1 xlna.xcore.xnc.gn 0 0 sense_n w=0.9u
xsmnc xlna.xcore.xnc.xa xlna.vbnc xlna.xcore.xnc.n1 0 sense_n w=0.9u
xsmp xlna.xcore.xnc.p1 xlna.xcore.xnc.gp vdd vdd sense_p w=2u
xsmpc xlna.xcore.xnc.xa xlna.vbpc xlna.xcore.xnc.p1 vdd sense_p w=2u
xsmc out xlna.xcore.xnc.gc 0 0 sense_n w=0.5u
* test mode off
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
* the bias lines, which the block benches of lna_nc and the core take as corner params
let op_vbn = v(xlna.vbn)
let op_vbnc = v(xlna.vbnc)
let op_vbpc = v(xlna.vbpc)
let op_vbc = v(xlna.vbc)
print op_vbn op_vbnc op_vbpc op_vbc
* Saturation margins, Vds - Vdsat of every signal-path device (design review T6; the
* architecture, Budgets: >= 50 mV at every corner). Read from the sense copies below, one finger
* each, whose terminals copy the labelled nets' voltages, so this works on the extraction too.
let vsat_m1_mv = 1e3*(@n.xsm1.xm.nsg13_lv_nmos[vds] - @n.xsm1.xm.nsg13_lv_nmos[vdss])
let vsat_mn_mv = 1e3*(@n.xsmn.xm.nsg13_lv_nmos[vds] - @n.xsmn.xm.nsg13_lv_nmos[vdss])
let vsat_mnc_mv = 1e3*(@n.xsmnc.xm.nsg13_lv_nmos[vds] - @n.xsmnc.xm.nsg13_lv_nmos[vdss])
let vsat_mp_mv = 1e3*(@n.xsmp.xm.nsg13_lv_pmos[vds] - @n.xsmp.xm.nsg13_lv_pmos[vdss])
let vsat_mpc_mv = 1e3*(@n.xsmpc.xm.nsg13_lv_pmos[vds] - @n.xsmpc.xm.nsg13_lv_pmos[vdss])
let vsat_mc_mv = 1e3*(@n.xsmc.xm.nsg13_lv_nmos[vds] - @n.xsmc.xm.nsg13_lv_nmos[vdss])
print vsat_m1_mv vsat_mn_mv vsat_mnc_mv vsat_mp_mv vsat_mpc_mv vsat_mc_mv
let vsat_min_mv = min(vsat_m1_mv, min(vsat_mn_mv, min(vsat_mnc_mv, min(vsat_mp_mv, min(vsat_mpc_mv, vsat_mc_mv)))))
print vsat_min_mv
ac lin 141 1e9 8e9
wrdata ac.dat v(rfin) v(out)
* Admittance the LNA adds at the pad, the choke taken out (F1, F12): pad, M1, aux gates through
* Cc, Miller included. The source current is (1 - v(s1))/50; Ls carries i(l.xlna.xls.l1).
let y_lna = ((1 - v(s1))/50 - i(l.xlna.xls.l1))/v(rfin)
let c_rfin_ff = 1e15*imag(y_lna)/(2*pi*frequency)
let r_in_ohm = 1/real(y_lna)
meas ac cin_2g4_ff find c_rfin_ff at=2.4e9
meas ac cin_4g_ff find c_rfin_ff at=4e9
meas ac cin_5g_ff find c_rfin_ff at=5e9
meas ac rin_4g_ohm find r_in_ohm at=4e9
.endc
.end
