cinlna-sg13 cg_rin: lna_cg alone, its input resistance and its gain to d at 4 GHz
* Operating conditions as in the LNA (spice/lna_top.spice): rfin to vss through the choke Ls
* (ind_q 4 nH, Q 8), vbcg from the replica that lna_bias uses, d loaded as lna_nc loads it.
* vbcg: lna_bias's M1 replica, one 0.8 um finger of M1's shape over ~880 ohm (80 x R_Ls, F12),
* fed here by an ideal 25 uA in place of lna_bias's PMOS mirror: M1 runs at 80 x the replica's
* current whatever the corner's thresholds, as in the LNA (2.12 mA at tt), and the block is
* judged at its design current, not at the mirror's headroom at 1.08 V (lna_bias's own business).
* d: Cc_c (14 x 14 um, 0.30 pF) in series with Mc's gate (~45 fF with its Miller part), ~40 fF,
* and lna_nc's share of d's wiring (~20 fF, docs/layout.md, Wiring budget): 60 fF.
* Port: 50 ohm through a DC block. Rin = 1/Re(Y) of the cell at rfin, the choke taken out
* (the port's current less Ls's), as the ac bench computes the whole LNA's.
.include spice/ind_q.spice
vdd vdd 0 {vdd}
xdut rfin d vbcg vdd 0 lna_cg
xls rfin 0 ind_q l=4n q=8
cd d 0 60f
* the replica: diode-connected finger, rppd 0.5 x 1.6 um under its source (lna_bias's Rr1)
ir 0 vbcg dc 25u
xmr vbcg vbcg sr 0 sg13_lv_nmos w=0.8u l=0.13u ng=1 m=1
xrr sr 0 0 rppd w=0.5e-6 l=1.6e-6 m=1 b=0
vs src 0 dc 0 ac 1
rs src s1 50
cb s1 rfin 1
.control
set num_threads=1
op
let op_i1_ma = -1e3*i(vdd)
let op_rfin = v(rfin)
let op_d = v(d)
let op_vbcg = v(vbcg)
print op_i1_ma op_rfin op_d op_vbcg
ac lin 41 2e9 6e9
let y_cg = ((1 - v(s1))/50 - i(l.xls.l1))/v(rfin)
let r_in_ohm = 1/real(y_cg)
let c_in_ff = 1e15*imag(y_cg)/(2*pi*frequency)
let a1 = abs(v(d)/v(rfin))
meas ac rin_4g_ohm find r_in_ohm at=4e9
meas ac rin_2g4_ohm find r_in_ohm at=2.4e9
meas ac rin_5g_ohm find r_in_ohm at=5e9
meas ac cin_4g_ff find c_in_ff at=4e9
meas ac a1_4g find a1 at=4e9
.endc
.end
