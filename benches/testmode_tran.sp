cinlna-sg13 testmode, transient part: the production test of one tone through lna_ctrl, lna_mux and tp
* Architecture, Test mode; design review F8, F9, F10. lna_ctrl (rtl/lna_ctrl.sv, run by Icarus
* through d_cosim) decodes test_en and sel into det_en and s0..s3, which drive lna_mux. One tone,
* at -44 and -34 dBm available power, from 0 to 1.2 us. Reading order (F8): din at P1 and P2 on
* one mux setting (sel = 0), then dout at P1 and P2 (sel = 1). Each reading ends a 300 ns window:
* a mux change settles in 250-330 ns at ss_cold into the tester's 1 Mohm || 10 pF, and dout's
* level step in ~260 ns (lna_det drives from ~0.6 kohm). tester.py reads the last 20 ns of each
* window. benches/testmode.sh runs this deck once a tone, the two at once: at 2.4 GHz as it
* stands, at 4 GHz with the two lines marked "tone" set (ftone 4e9, a step of 6.25 ps); each
* run starts with the test mode switched on at 5 ns, as a tester's sequence for one tone does.
.include benches/dut.spice
.include benches/lna_ctrl_cosim.inc
* EMF amplitudes of -44 and -34 dBm into 50 ohm: A = 2 sqrt(2 Rs P)
.param a1=3.9905e-3 a2=1.2619e-2
* tone
.param ftone=2.4e9
vam am 0 pwl(0 {a1} 300n {a1} 300.1n {a2} 600n {a2} 600.1n {a1} 900n {a1} 900.1n {a2})
brf n1 0 v = v(am)*sin(6.283185307179586*ftone*time)
rs n1 s1 50
* DC block: 1 nF is 0.07 ohm at 2.4 GHz; a 1 F block makes the solver take ~16 Newton
* iterations a time point in a transient (docs/failures.md)
cb s1 rfin 1n
* tester inputs: test mode on at 5 ns; sel = 0 (din) or 1 (dout)
vten ten 0 pwl(0 0 5n 0 5.1n {vdd})
vsl1 sl1 0 0
vsl0 sl0 0 pwl(0 0 600n 0 600.1n {vdd})
xctl ten sl1 sl0 den sel0 sel1 sel2 sel3 vdd 0 lna_ctrl_cosim
.control
set wr_singlescale
set wr_vecnames
save tp xlna.xdout.g
* At most 1/40 of the tone's period a step; 50 ns past the last reading, so that no reading
* window touches the end of the transient. At 1/20 of the 4 GHz period (12.5 ps) the detected
* level of the 4 GHz readings wandered by +-10 uV from one 20 ns window to the next (settle_uv
* 9.3 uV at ff_cold) and err_4g_db read 0.1 dB high; 6.25 ps holds them to 0.1 uV
* (docs/failures.md, 37). At 2.4 GHz, 12.5 ps is 1/33 of the period.
* tone
tran 12.5p 1.25u 0 12.5p
wrdata tm_tran.dat v(tp)
* det_out's gate amplitude at P2 (F10: at most half of Md's overdrive at ff_cold)
meas tran g_pp pp v(xlna.xdout.g) from=1.0u to=1.2u
let dout_gate_peak_mv = 500*g_pp
print dout_gate_peak_mv
.endc
.end
