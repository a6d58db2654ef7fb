cinlna-sg13 model records: the Verilog-A model's IIP3 from two tones at 4.0 and 4.1 GHz
* Not a sign-off bench (make model-records). The model in the surroundings of benches/model_va.sp,
* with the parameters the model bench fitted at the corner (lna_card.spice, lna_model.osdi in its
* run folder); the tones as benches/model_iip3.sp has them.
.include spice/ind_q.spice
.include spice/lna_wires.spice
.include benches/mixer_load.spice
.include lna_card.spice
.param pin=-35
vdd vdd 0 {vdd}
brf n1 0 v = 2*sqrt(2*50*1e-3*pwr(10, pin/10))*min(time/2n, 1)*(sin(6.283185307179586*4e9*time) + sin(6.283185307179586*4.1e9*time))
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
foreach lvl -35 -30
  alterparam pin = $lvl
  reset
  save n1 rfin out
  tran 5p 30n 0 5p
  wrdata iip3_va_$lvl v(n1) v(rfin) v(out)
end
.endc
.end
