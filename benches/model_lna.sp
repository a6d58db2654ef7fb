cinlna-sg13 model, the transistors: operating point and pad-to-mixer gain, 1-8 GHz
* Run by benches/model.sh at the corner signoff gives, on the same netlists as every bench (lna_cg
* and lna_nc extracted). Two uses, kept apart (design review G1):
* - the operating point: the bias lines and the DC of rfin, d, out and lx, which the block benches
*   (benches/model_blocks.sp, benches/model_noise.sp) hold with ideal sources;
* - the whole LNA's gain v(out)/v(rfin), written to model_lna_ac.dat: the judged figure the model's
*   4 GHz gain is set against (gain_err_4g_db) and the transistors' curve of model_ac.dat. fit.py
*   refuses this table as a fit input;
* - the transistors' NF, 2.4-5 GHz, as benches/noise.sp takes it (source noiseless; fit.py adds its
*   4kT0Rs), set beside the model's in model_nf.dat.
.include benches/dut.spice
vs src 0 dc 0 ac 1
rs src s1 50 noisy=0
cb s1 rfin 1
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
let op_vrf = v(rfin)
let op_vd = v(xlna.xcore.d)
let op_vout = v(out)
let op_vlx = v(xlna.lx)
let op_vbcg = v(xlna.vbcg)
let op_vbn = v(xlna.vbn)
let op_vbnc = v(xlna.vbnc)
let op_vbpc = v(xlna.vbpc)
let op_vbc = v(xlna.vbc)
let op_vbd = v(xlna.vbd)
print op_vrf op_vd op_vout op_vlx op_vbcg op_vbn op_vbnc op_vbpc op_vbc op_vbd
ac lin 141 1e9 8e9
wrdata model_lna_ac.dat v(rfin) v(out)
noise v(out) vs lin 27 2.4e9 5e9 1
setplot noise1
wrdata model_lna_noise.dat inoise_spectrum
.endc
.end
