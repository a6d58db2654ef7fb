cinlna-sg13 testmode, transient part: the production test of one tone through lna_ctrl, lna_mux and tp
* Architecture, Test mode; design review F8, F9, F10. lna_ctrl (rtl/lna_ctrl.sv, run by Icarus
* through d_cosim) is written through its serial port and drives lna_mux with det_en and s0..s3.
* One tone, at -45 and -35 dBm available power (design review F10: set from the worst-corner
* gain; benches/testmode.sh prints det_out's drive against Md's overdrive, row testmode_drive).
* Reading order (F8): din at P1 and P2 on one mux setting (sel = 0), then dout at P1 and P2
* (sel = 1). Each reading ends a 300 ns window: a mux change settles in 250-330 ns at ss_cold
* into the tester's 1 Mohm || 10 pF, and dout's level step in ~260 ns (lna_det drives from
* ~0.6 kohm). tester.py reads the last 20 ns of each window.
* The tester first resets the port (rst_n low to 5 ns) and writes its first frame (test on,
* sel 0: 00000100), which takes 160 ns at 50 MHz and applies at 185 ns; every later event keeps
* its distance from that one, as in a run with the test mode switched on at 5 ns: the tone steps
* at 480, 780 and 1080 ns, the second frame (test on, sel 1: 00000101) applies at 780 ns, right
* after din's second reading, and the readings end at 480, 780, 1080 and 1380 ns. Frames are
* written with 100 ps edges at the supply's level, sdi and csb changed on sck's falling edges.
* benches/testmode.sh runs this deck once a tone, the two at once: at 2.4 GHz as it stands, at
* 4 GHz with the two lines marked "tone" set (ftone 4e9, a step of 6.25 ps).
.include benches/dut.spice
.include benches/lna_ctrl_cosim.inc
* EMF amplitudes of -45 and -35 dBm into 50 ohm: A = 2 sqrt(2 Rs P)
.param a1=3.5566e-3 a2=1.1247e-2
* tone
.param ftone=2.4e9
vam am 0 pwl(0 {a1} 480n {a1} 480.1n {a2} 780n {a2} 780.1n {a1} 1080n {a1} 1080.1n {a2})
brf n1 0 v = v(am)*sin(6.283185307179586*ftone*time)
rs n1 s1 50
* DC block: 1 nF is 0.07 ohm at 2.4 GHz; a 1 F block makes the solver take ~16 Newton
* iterations a time point in a transient (docs/failures.md)
cb s1 rfin 1n
* the tester's serial port: reset, then frame 00000100 (csb low 25-185 ns), frame 00000101
* (csb low 620-780 ns)
vrst rst_n 0 pwl(0 0 5n 0 5.1n {vdd})
vcsb csb 0 pwl(0 {vdd} 25n {vdd} 25.1n 0 185n 0 185.1n {vdd} 620n {vdd} 620.1n 0 780n 0 780.1n {vdd})
vsdi sdi 0 pwl(0 0 125n 0 125.1n {vdd} 145n {vdd} 145.1n 0 720n 0 720.1n {vdd} 740n {vdd} 740.1n 0
+ 760n 0 760.1n {vdd})
vsck sck 0 pwl(0 0
+ 35n 0 35.1n {vdd} 45n {vdd} 45.1n 0 55n 0 55.1n {vdd} 65n {vdd} 65.1n 0 75n 0 75.1n {vdd} 85n {vdd} 85.1n 0 95n 0 95.1n {vdd} 105n {vdd} 105.1n 0
+ 115n 0 115.1n {vdd} 125n {vdd} 125.1n 0 135n 0 135.1n {vdd} 145n {vdd} 145.1n 0 155n 0 155.1n {vdd} 165n {vdd} 165.1n 0 175n 0 175.1n {vdd} 185n {vdd} 185.1n 0
+ 630n 0 630.1n {vdd} 640n {vdd} 640.1n 0 650n 0 650.1n {vdd} 660n {vdd} 660.1n 0 670n 0 670.1n {vdd} 680n {vdd} 680.1n 0 690n 0 690.1n {vdd} 700n {vdd} 700.1n 0
+ 710n 0 710.1n {vdd} 720n {vdd} 720.1n 0 730n 0 730.1n {vdd} 740n {vdd} 740.1n 0 750n 0 750.1n {vdd} 760n {vdd} 760.1n 0 770n 0 770.1n {vdd} 780n {vdd} 780.1n 0)
* logic
xctl rst_n csb sck sdi den sel0 sel1 sel2 sel3 vdd 0 lna_ctrl_cosim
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
tran 12.5p 1.43u 0 12.5p
wrdata tm_tran.dat v(tp)
* det_out's gate amplitude at P2 (F10: at most half of Md's overdrive at ff_cold)
meas tran g_pp pp v(xlna.xdout.g) from=1.18u to=1.38u
let dout_gate_peak_mv = 500*g_pp
print dout_gate_peak_mv
.endc
.end
