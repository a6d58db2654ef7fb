cinlna-sg13 model, noise block bench: input-referred noise of what the model stands in for
* Run by benches/model.sh at the corner signoff gives, on the same netlists (lna_cg and lna_nc
* extracted). The LNA as benches/dut.spice builds it, test mode off, but with the chokes' series
* resistors noiseless (ind_q below, noisy=0): Ls and LL stay real and noisy in the model's deck
* (benches/model_va.sp), so their noise is not counted twice. The mixer load's device has its drain
* held by its own source and its bias resistor noiseless, so it adds next to nothing at out.
* .noise at out, referred to the source EMF, from a noiseless source resistance of 50 and of
* 200 ohm: e^2 = vn^2 |1 + Rs Y_sh|^2 + in^2 Rs^2 for white vn (series) and in (shunt) at the
* model's port, Y_sh the pad, the wire load and Ls at rfin (fit.py). Y_sh is taken from a copy
* of those three elements in this deck (AC, wrdata model_ysh.dat).
.param rsrc=50
.subckt ind_q a b l=1n q=8 f0=3.5e9
L1 a m {l}
R1 m b {2*3.141592653589793*f0*l/q} noisy=0
.ends ind_q
.include spice/lna_core.spice
.include spice/lna_wires.spice
.include spice/lna_top.spice
.include benches/mixer_load.spice
vdd vdd 0 {vdd}
iref vdd iref 50u
cpad rfin 0 100f
xlna rfin out tp iref 0 den sel0 sel1 sel2 sel3 0 vdd 0 lna_top
xmix out 0 mixer_load
rtp tp 0 1meg
ctp tp 0 10p
vs src 0 dc 0 ac 1
rs src s1 {rsrc} noisy=0
cb s1 rfin 1
vden den 0 0
vs0 sel0 0 0
vs1 sel1 0 0
vs2 sel2 0 0
vs3 sel3 0 0
* Y_sh: the pad, rfin's wire load (spice/lna_wires.spice, cw_rfin) and Ls, driven by 1 V
vsh sh 0 dc 0 ac 1
cpad_sh sh 0 100f
cw_sh sh 0 15f
xls_sh sh 0 ind_q l=4n q=8
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
noise v(out) vs lin 27 2.4e9 5e9 1
setplot noise1
wrdata model_noise_50.dat inoise_spectrum
alterparam rsrc=200
reset
noise v(out) vs lin 27 2.4e9 5e9 1
setplot noise3
wrdata model_noise_200.dat inoise_spectrum
ac lin 27 2.4e9 5e9
let ysh = -i(vsh)
wrdata model_ysh.dat ysh
.endc
.end
