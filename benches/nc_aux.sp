cinlna-sg13 nc_aux: lna_nc's aux-path gain, rfin to out with d held, at 4 GHz
* The block alone (signoff/lna_nc.toml): rfin driven from 50 ohm through a DC block, held at the
* LNA's DC by Ls (ind_q 4 nH, Q 8) over a source at that DC; 100 fF of pad; d held at its DC and
* AC-grounded by an ideal source, so Mc adds nothing and out carries the aux pair's current alone;
* LL (ind_q 5 nH, Q 6) from vdd to lx; the mixer load at out. Bias voltages are the whole LNA's at
* the same corner (corner params vbn vbnc vbpc vbc vd vrf in signoff/lna_nc.toml).
* A copy with out AC-shorted (1 F to a 0 V sense source) gives the aux transconductance through the
* coupling caps, gma_4g_ms = |i_out| / |v(rfin)|; Av_aux = Z_L gma (the architecture, Block diagram).
* Figures: aux_gain_4g_db = 20 log10 |v(out)/v(rfin)| at 4 GHz, gma_4g_ms; op_xa, op_out at DC.
.include spice/ind_q.spice
.include benches/mixer_load.spice
vdd vdd 0 {vdd}
vbn vbn 0 {vbn}
vbnc vbnc 0 {vbnc}
vbpc vbpc 0 {vbpc}
vbc vbc 0 {vbc}
vd d 0 {vd}
vrf lsb 0 {vrf}
* the block as the LNA drives and loads it
vs src 0 dc 0 ac 1
rs src s1 50
cb s1 rfin 1
xls rfin lsb ind_q l=4n q=8
cpad rfin 0 100f
xll vdd lx ind_q l=5n q=6
xnc rfin d out lx vbn vbnc vbpc vbc vdd 0 lna_nc
xmix out 0 mixer_load
* the same with out AC-shorted: its current is the aux pair's
vs2 src2 0 dc 0 ac 1
rs2 src2 s2 50
cb2 s2 rfin2 1
xls2 rfin2 lsb ind_q l=4n q=8
cpad2 rfin2 0 100f
xll2 vdd lx2 ind_q l=5n q=6
xnc2 rfin2 d out2 lx2 vbn vbnc vbpc vbc vdd 0 lna_nc
csh out2 osh 1
vsh osh 0 0
.control
set num_threads=1
op
let op_xa = v(xnc.xa)
let op_out = v(out)
print op_xa op_out
ac lin 41 2e9 6e9
let g_aux = db(v(out)/v(rfin))
let gma = 1e3*mag(i(vsh))/mag(v(rfin2))
meas ac aux_gain_4g_db find g_aux at=4e9
meas ac gma_4g_ms find gma at=4e9
.endc
.end
