cinlna-sg13 feedcut: gain and NF with the auxiliary feed cut, as evidence of noise cancelling
* Two copies of the circuit in one deck, each with its own source. The first is dut.spice as
* every bench has it. The second is built from its cells so that lna_nc's rfin port (which feeds
* only Cc_n and Cc_p) goes to a DC-held node (0 V, AC ground) instead of the pad: the aux feed is
* cut in this bench, never by a switch in the product. With the feed cut, M1's channel noise is
* no longer cancelled and the aux pair gives no gain. measure.py reads the tables (post): the cut
* copy's gain and NF (cut_...), and how far NF rises over the normal copy's (nf_rise_...).
* Cancellation where it happens (design review G5): a current injected between d and rfin, where
* M1's channel noise enters, reaches out through both paths; with the feed it cancels, with the
* feed cut it does not. The last AC run quiets both sources and drives the two injections
* (ii, iic: named nets only, so the bench runs on the extracted core too); measure.py suppress
* prints 20 log10 |H_cut / H_feed| over 2.4-5 GHz (supp_...).
.include benches/dut.spice
vs src 0 dc 0 ac 1
rs src s1 50 noisy=0
cb s1 rfin 1
vden den 0 0
vs0 sel0 0 0
vs1 sel1 0 0
vs2 sel2 0 0
vs3 sel3 0 0
* the injections, off until the last analysis
ii xlna.xcore.d rfin dc 0 ac 0
iic dc rfc dc 0 ac 0
* the cut copy
ibc vdd ibc 50u
cpadc rfc 0 100f
vhold hold 0 0
xcgc rfc dc vbcgc vdd 0 lna_cg
xncc hold dc outc lxc vbnc_ vbncc vbpcc vbcc vdd 0 lna_nc
xlsc rfc 0 ind_q l=4n q=8
xllc vdd lxc ind_q l=5n q=6
xbiasc ibc vbcgc vbnc_ vbncc vbpcc vbcc vbdc 0 0 0 biasc_den vdd 0 lna_bias
xdinc rfc vbdc 0 dinc vdd 0 lna_det
xdoutc outc vbdc 0 doutc vdd 0 lna_det
xmixc outc 0 mixer_load
* the same top-level wire loads as lna_top's (the cut copy has no mux, tp or control lines)
xwc rfc outc lxc vbcgc vbnc_ vbncc vbpcc vbcc vbdc dinc doutc 0 ibc 0 0 0 0 0 0 0 0 0 lna_wires
vsc srcc 0 dc 0 ac 1
rsc srcc s1c 50 noisy=0
cbc s1c rfc 1
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac lin 141 1e9 8e9
wrdata feedcut_ac.dat v(rfc) v(outc)
noise v(out) vs lin 27 2.4e9 5e9 1
setplot noise1
wrdata normal_noise.dat inoise_spectrum
noise v(outc) vsc lin 27 2.4e9 5e9 1
setplot noise3
wrdata feedcut_noise.dat inoise_spectrum
alter vs acmag=0
alter vsc acmag=0
alter ii acmag=1
alter iic acmag=1
ac lin 27 2.4e9 5e9
wrdata feedcut_inj.dat v(out) v(outc)
.endc
.end
