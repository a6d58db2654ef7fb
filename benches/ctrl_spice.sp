cinlna-sg13 ctrl_spice: lna_ctrl's flow netlist in the kit's standard-cell transistors, written through its serial port
* lna_ctrl_gl (flow/gl2spice.py from flow/lna_ctrl.gl.v; benches/ctrl_spice.sh includes it with the
* kit's sg13g2_stdcell.spice) from {vdd}. The tester's pins at the supply's level with 100 ps edges:
* rst_n low to 5 ns; sck at 50 MHz, 8 pulses a frame; csb and sdi change on sck's falling edges,
* so csb falls 10 ns before the first sampling edge and rises 10 ns after the last (the interface's
* limits, rtl/lna_ctrl.sv).
* Four 8-bit frames, MSB first (csb low 40-200, 260-420, 480-640, 700-860 ns):
*   00001100  lp set, test on, sel 0: din (s0)
*   00000101  lp cleared, test on, sel 1: dout (s1)
*   00001110  lp set, test on, sel 2: bias monitor vbcg (s2)
*   00000000  lp cleared, test off
* lp, det_en and s0..s3 are read after reset, in the middle of the first two frames (no change
* yet), and 50 ns after each frame: 42 readings, each within 10 % of the rail it should be at.
vsup vdd 0 {vdd}
vrst rst_n 0 pwl(0 0 5n 0 5.1n {vdd})
vsck sck 0 pwl(0n 0
+ 50n 0 50.1n {vdd} 60n {vdd} 60.1n 0 70n 0 70.1n {vdd} 80n {vdd} 80.1n 0 90n 0 90.1n {vdd} 100n {vdd} 100.1n 0 110n 0 110.1n {vdd} 120n {vdd} 120.1n 0
+ 130n 0 130.1n {vdd} 140n {vdd} 140.1n 0 150n 0 150.1n {vdd} 160n {vdd} 160.1n 0 170n 0 170.1n {vdd} 180n {vdd} 180.1n 0 190n 0 190.1n {vdd} 200n {vdd} 200.1n 0
+ 270n 0 270.1n {vdd} 280n {vdd} 280.1n 0 290n 0 290.1n {vdd} 300n {vdd} 300.1n 0 310n 0 310.1n {vdd} 320n {vdd} 320.1n 0 330n 0 330.1n {vdd} 340n {vdd} 340.1n 0
+ 350n 0 350.1n {vdd} 360n {vdd} 360.1n 0 370n 0 370.1n {vdd} 380n {vdd} 380.1n 0 390n 0 390.1n {vdd} 400n {vdd} 400.1n 0 410n 0 410.1n {vdd} 420n {vdd} 420.1n 0
+ 490n 0 490.1n {vdd} 500n {vdd} 500.1n 0 510n 0 510.1n {vdd} 520n {vdd} 520.1n 0 530n 0 530.1n {vdd} 540n {vdd} 540.1n 0 550n 0 550.1n {vdd} 560n {vdd} 560.1n 0
+ 570n 0 570.1n {vdd} 580n {vdd} 580.1n 0 590n 0 590.1n {vdd} 600n {vdd} 600.1n 0 610n 0 610.1n {vdd} 620n {vdd} 620.1n 0 630n 0 630.1n {vdd} 640n {vdd} 640.1n 0
+ 710n 0 710.1n {vdd} 720n {vdd} 720.1n 0 730n 0 730.1n {vdd} 740n {vdd} 740.1n 0 750n 0 750.1n {vdd} 760n {vdd} 760.1n 0 770n 0 770.1n {vdd} 780n {vdd} 780.1n 0
+ 790n 0 790.1n {vdd} 800n {vdd} 800.1n 0 810n 0 810.1n {vdd} 820n {vdd} 820.1n 0 830n 0 830.1n {vdd} 840n {vdd} 840.1n 0 850n 0 850.1n {vdd} 860n {vdd} 860.1n 0)
vcsb csb 0 pwl(0n {vdd} 40n {vdd} 40.1n 0 200n 0 200.1n {vdd} 260n {vdd} 260.1n 0 420n 0 420.1n {vdd}
+ 480n {vdd} 480.1n 0 640n 0 640.1n {vdd} 700n {vdd} 700.1n 0 860n 0 860.1n {vdd})
vsdi sdi 0 pwl(0n 0 120n 0 120.1n {vdd} 160n {vdd} 160.1n 0 360n 0 360.1n {vdd} 380n {vdd} 380.1n 0
+ 400n 0 400.1n {vdd} 480n {vdd} 480.1n 0 560n 0 560.1n {vdd} 620n {vdd} 620.1n 0)
xctl rst_n csb sck sdi det_en s0 s1 s2 s3 lp vdd 0 lna_ctrl_gl
* the loads of flow/lna_ctrl.sdc, each with 200 um of wire: s0..s3 the figure measured when each
* drove lna_mux's 100 um NMOS gate, kept as a bound (lna_mux's NAND2 with pd now loads ~8 fF),
* det_en lna_bias's NAND2 with pd, lp lna_bias's lp inverter and switch gates
clp lp 0 30f
cden det_en 0 25f
cs0 s0 0 105f
cs1 s1 0 105f
cs2 s2 0 105f
cs3 s3 0 105f
* The deck judges levels within 10 % of the rail, 30 ns or more from any edge: ngspice's own
* reltol (1e-3) in place of the header's 1e-4, and steps of up to 5 ns between the sources'
* corners (each a breakpoint; the truncation-error control resolves the edges); KLU in place of
* SPARSE, whose time per iteration is ~2.5 times as long at ss_cold with these cells (as in
* benches/powerup.sp). By hand on the decks of the sign-off run of de2583d (one thread): 2251
* time points and 65 CPU-s at tt, 2296 and 75 CPU-s at ss_cold, against 7329 / 222 and
* 7696 / 715 with reltol 1e-4, 0.5 ns steps and SPARSE; the same 42 readings pass
* (docs/failures.md, 84).
.option reltol=1e-3 klu
.control
set num_threads=1
save lp det_en s0 s1 s2 s3 vdd
tran 0.5n 920n 0 5n
meas tran vrail find v(vdd) at=10n
compose tread values 35n 120n 250n 330n 470n 690n 910n
compose want_lp values 0 0 1 1 0 1 0
compose want_det_en values 0 0 1 1 1 1 0
compose want_s0 values 0 0 1 1 0 0 0
compose want_s1 values 0 0 0 0 1 0 0
compose want_s2 values 0 0 0 0 0 1 0
compose want_s3 values 0 0 0 0 0 0 0
let fails = 0
let checks = 0
let k = 0
while k < 7
  let tk = tread[k]
  foreach out lp det_en s0 s1 s2 s3
    unlet got
    meas tran got find v($out) at=$&tk
    let wvec = want_$out
    let want = wvec[k]
    let checks = checks + 1
    if abs(got - want * vrail) > 0.1 * vrail
      let fails = fails + 1
      echo "FAIL t=$&tk $out = $&got V, expected $&want x supply"
    end
  end
  let k = k + 1
end
echo "spice_checks = $&checks"
echo "spice_failures = $&fails"
.endc
.end
