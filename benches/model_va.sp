cinlna-sg13 model: the Verilog-A model (model/lna_model.va) in the LNA's surroundings
* Run by benches/model.sh at the corner signoff gives, after fit.py has written the model's
* parameters (lna_card.spice) and openvaf has compiled model/lna_model.va into the run folder.
* Around the model, real elements as benches/dut.spice and spice/lna_top.spice have them: the
* 50 ohm source (noiseless; measure.py's NF adds its 4kT0Rs), the 100 fF pad, Ls (ind_q 4 nH,
* Q 8) from rfin to vss, LL (ind_q 5 nH, Q 6) from vdd to lx, the wire loads of rfin, out and lx
* (spice/lna_wires.spice, its other nets tied to vss) and the mixer load. The model stands for the
* drawn core, its bias and the detectors' load.
* Analyses: AC 1-8 GHz (model_va_ac.dat), the staircase of benches/model_sweep.sp at 4 GHz
* (model_va_sweep.dat, the same integration: trapezoidal at 10 ps), .noise 2.4-5 GHz
* (model_va_noise.dat).
.include spice/ind_q.spice
.include spice/lna_wires.spice
.include benches/mixer_load.spice
.include lna_card.spice
.include staircase.inc
vdd vdd 0 {vdd}
* the AC source in series with the tone (each is zero in the other's analysis)
vs src 0 dc 0 ac 1
brf n1 src v = v(am)*sin(6.283185307179586*4e9*time)
rs n1 s1 50 noisy=0
cb s1 rfin 1n
cpad rfin 0 100f
xls rfin 0 ind_q l=4n q=8
xll vdd lx ind_q l=5n q=6
xwires rfin out lx 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 lna_wires
nlna rfin out lx 0 lna_fit
xmix out 0 mixer_load
.control
pre_osdi lna_model.osdi
set num_threads=1
set wr_singlescale
set wr_vecnames
ac lin 141 1e9 8e9
wrdata model_va_ac.dat v(rfin) v(out)
noise v(out) vs lin 27 2.4e9 5e9 1
setplot noise1
wrdata model_va_noise.dat inoise_spectrum
setplot const
save n1 rfin out
* stop: the staircase's last level end, as benches/model_sweep.sp, with its method and step
option method=trap
tran 10p 122n 0 10p
wrdata model_va_sweep.dat v(n1) v(rfin) v(out)
.endc
.end
