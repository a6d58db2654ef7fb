cinlna-sg13 core_ac: the drawn core whole (lna_cg and lna_nc abutted), gain and S11 at 4 GHz
* The core as the LNA drives and loads it (spice/lna_top.spice): 50 ohm port through a DC block,
* 100 fF of pad, Ls (ind_q 4 nH, Q 8) from rfin to vss, LL (ind_q 5 nH, Q 6) from vdd to lx, the
* mixer load at out. vbcg from lna_bias's M1 replica (one 0.8 um finger over ~880 ohm, 80 x R_Ls)
* fed by an ideal 25 uA, as the cg_rin bench does; the aux and combiner biases are the whole
* LNA's at the same corner (params vbn vbnc vbpc vbc in signoff/lna_core.toml, as lna_nc.toml
* has them). Gain and S11 cross both abutted nets (rfin to Cc_n and Cc_p, d to Cc_c): a
* missing joint at the shared edge drops the gain by several dB (design review G2).
.include spice/ind_q.spice
.include spice/lna_core.spice
.include benches/mixer_load.spice
vdd vdd 0 {vdd}
vbn vbn 0 {vbn}
vbnc vbnc 0 {vbnc}
vbpc vbpc 0 {vbpc}
vbc vbc 0 {vbc}
ir 0 vbcg dc 25u
xmr vbcg vbcg sr 0 sg13_lv_nmos w=0.8u l=0.13u ng=1 m=1
xrr sr 0 0 rppd w=0.5e-6 l=1.6e-6 m=1 b=0
xcore rfin out lx vbcg vbn vbnc vbpc vbc vdd 0 lna_core
xls rfin 0 ind_q l=4n q=8
xll vdd lx ind_q l=5n q=6
cpad rfin 0 100f
xmix out 0 mixer_load
vs src 0 dc 0 ac 1
rs src s1 50
cb s1 rfin 1
.control
set num_threads=1
op
let op_rfin = v(rfin)
let op_d = v(xcore.d)
let op_out = v(out)
let op_i_m1_ma = 1e3*i(l.xls.l1)
print op_rfin op_d op_out op_i_m1_ma
ac lin 41 2e9 6e9
let core_gain = db(v(out)/v(rfin))
let core_s11 = db(2*v(rfin) - 1)
meas ac core_gain_4g_db find core_gain at=4e9
meas ac core_s11_4g_db find core_s11 at=4e9
* The main path's first stage, A1 = v(d)/v(rfin), and node d's pole (design review T5): A1's
* magnitude and phase at 2.4, 4 and 5 GHz, and the pole R1 C_d read from A1's lag at 4 GHz as a
* single pole, tau = tan(-phase)/omega (the lag of M1's own gm and of Cc_c's divider included).
let a1 = v(xcore.d)/v(rfin)
let a1_mag = mag(a1)
let a1_deg = 180/pi*cph(a1)
meas ac a1_mag_2g4 find a1_mag at=2.4e9
meas ac a1_deg_2g4 find a1_deg at=2.4e9
meas ac a1_mag_4g find a1_mag at=4e9
meas ac a1_deg_4g find a1_deg at=4e9
meas ac a1_mag_5g find a1_mag at=5e9
meas ac a1_deg_5g find a1_deg at=5e9
let tau_d_ps = 1e12*tan(-a1_deg_4g*pi/180)/(2*pi*4e9)
let f_d_ghz = 1e-9/(2*pi*tau_d_ps*1e-12)
print tau_d_ps f_d_ghz
.endc
.end
