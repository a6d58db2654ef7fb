* lna_ctrl_cosim: lna_ctrl in a deck, through XSPICE d_cosim running Icarus on the flow's
* gate-level netlist (flow/lna_ctrl.gl.v with the kit's cell models, in the port order of
* benches/lna_ctrl_cosim.v). Needs build/rtl/lna_ctrl_gl.vvp (make rtl); signoff puts the project's root in for $ROOT.
* Ports: rst_n csb sck sdi in, det_en s0 s1 s2 s3 lp out, all logic levels 0/vdd referred to vss.
* Icarus gives d_cosim the module's ports in declaration order, vectors MSB first:
* inputs [rst_n csb sck sdi], outputs [det_en s[3] s[2] s[1] s[0] lp].
* Inputs are read as fractions of the supply (threshold vdd/2 at every corner); outputs are
* ideal 0/vdd sources with 20 ps edges, as stand-ins for lna_ctrl's logic cells.
* Bridge and cosim delays are set (XSPICE's default is 1 ns). Use one instance a deck: the ivlng
* interface runs a single Icarus simulation.
.subckt lna_ctrl_cosim rst_n csb sck sdi det_en s0 s1 s2 s3 lp vdd vss
* supply-relative input levels, 0..1
brs rst_r 0 v = v(rst_n, vss) / max(v(vdd, vss), 0.1)
bcs csb_r 0 v = v(csb, vss) / max(v(vdd, vss), 0.1)
bck sck_r 0 v = v(sck, vss) / max(v(vdd, vss), 0.1)
bdi sdi_r 0 v = v(sdi, vss) / max(v(vdd, vss), 0.1)
aadc [rst_r csb_r sck_r sdi_r] [rst_d csb_d sck_d sdi_d] ctl_adc
.model ctl_adc adc_bridge in_low=0.5 in_high=0.5 rise_delay=10p fall_delay=10p
actl [rst_d csb_d sck_d sdi_d] [den_d s3_d s2_d s1_d s0_d lp_d] ctl_rtl
.model ctl_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/lna_ctrl_gl.vvp"] delay=10p
adac [den_d s3_d s2_d s1_d s0_d lp_d] [den_u s3_u s2_u s1_u s0_u lp_u] ctl_dac
.model ctl_dac dac_bridge out_low=0 out_high=1 out_undef=0.5 input_load=1e-15 t_rise=20p t_fall=20p
* 0/1 V bridge outputs scaled to the supply
bden det_en vss v = v(den_u) * v(vdd, vss)
bq3 s3 vss v = v(s3_u) * v(vdd, vss)
bq2 s2 vss v = v(s2_u) * v(vdd, vss)
bq1 s1 vss v = v(s1_u) * v(vdd, vss)
bq0 s0 vss v = v(s0_u) * v(vdd, vss)
blp lp vss v = v(lp_u) * v(vdd, vss)
.ends lna_ctrl_cosim
