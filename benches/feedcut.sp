cinlna-sg13 feedcut: gain and NF with the auxiliary feed cut, as evidence of noise cancelling
* The same circuit as dut.spice, built from its cells so that lna_nc's rfin port (which feeds only
* Cc_n and Cc_p) can go to a DC-held node (0 V, AC ground) instead of the pad. The cut is in this
* bench, never a switch in the product. measure.py reads the two tables (post). With the feed cut, M1's channel noise is no longer
* cancelled and the aux pair gives no gain: compare with ac and noise (recorded beside them).
.include spice/ind_q.spice
.include benches/mixer_load.spice
vdd vdd 0 {vdd}
iref vdd iref 50u
cpad rfin 0 100f
vhold hold 0 0
xcg rfin d vbcg vdd 0 lna_cg
xnc hold d out lx vbn vbnc vbpc vbc vdd 0 lna_nc
xls rfin 0 ind_q l=4n q=8
xll vdd lx ind_q l=3n q=6
xbias iref vbcg vbn vbnc vbpc vbc vbd 0 vdd 0 lna_bias
xdin rfin vbd din vdd 0 lna_det
xdout out vbd dout vdd 0 lna_det
xmix out 0 mixer_load
vs src 0 dc 0 ac 1
rs src s1 50 noisy=0
cb s1 rfin 1
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac lin 141 1e9 8e9
wrdata feedcut_ac.dat v(rfin) v(out)
noise v(out) vs lin 27 2.4e9 5e9 1
setplot noise1
wrdata feedcut_noise.dat inoise_spectrum
.endc
.end
