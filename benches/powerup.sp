cinlna-sg13 powerup: from a cold start with rst_n low, the LNA comes up in the state pd asks for
* Design review G4, R5 and V5; the architecture, Power-down and low-power mode. Run by
* benches/powerup.sh, which puts in the corner's netlist (merged), lna_ctrl_gl (flow/gl2spice.py
* on the flow's netlist, in the kit's standard-cell transistors) and a copy of benches/dut.spice
* without vlp: lna_ctrl's det_en, s0..s3 and lp drive lna_top's pins (nodes den, sel0..3, lpn),
* so the logic's power-up state is the one the LNA sees, and no source of the bench drives them.
* 1. .op with pd low and rst_n low (test mode off, lp low): the reference.
* 2. Ramp with pd low: vdd and iref from 0 in 1 us (PWL), rst_n held low to 3 us (2 us after vdd
*    has settled, as the datasheet requires), csb high, sck and sdi low, each a logic pin at the
*    ramping supply's level. powerup_state_err: the largest of |det_en|, |s0..s3|, |lp| over
*    1-3 us, in V (the reset state, all 0, in both ramps). At 5 us the quantities that survive
*    extraction -- Ls's current (M1's), LL's current (Mc's), the supply's current, and the
*    labelled inner nets xa, n1, p1 of lna_nc -- must lie within 1 % of the .op's;
*    powerup_dev_pct is the largest relative deviation of the six, in %. No device-named vector:
*    extraction renames devices. Then a frame through the serial port, 00000100 (test_en set;
*    sel, lp and the reserved bits 0: det_en and s0, din onto tp), applied as csb rises at 5.2 us;
*    det_en's edge is found at lna_ctrl's output (its first point above half the supply), and vbd
*    must come within 1 % of its final value, the mean of vbd over the transient's last 200 ns
*    (1.1-1.3 us after the edge); vbd_settle_ns runs from the edge to the time from which vbd
*    stays inside that band, vbd_err_end is vbd's error at the last point.
* 3. Ramp with pd high throughout (pd at the ramping supply, iref held on), the same pins to 4 us:
*    powerup_pd_ua, the supply's current (vdd's, iref's and the logic's included) over 3.5-4 us,
*    in uA; powerup_pd_line_mv, the largest distance of vbcg, vbn, vbnc, vbc from vss and of vbpc
*    from vdd over the same window, in mV.
* (A second .op with det_en high has no defined answer since lna_det holds its zero on a capacitor
* once det_en has risen: it failed and its silent transient fallback gave vbd = 0,
* docs/failures.md.) Every figure comes from vector arithmetic over the whole waveform, never from
* a meas that could fail and keep an old value (the kit and tool notes).
.include benches/dut.spice
* the source as in the other benches: 50 ohm behind a DC block
rs s1 0 50
cb s1 rfin 1n
* lna_ctrl (flow/lna_ctrl.gl.v) from the LNA's supply; its pins are the tester's 0/1 patterns
* times the ramping supply (a logic input cannot sit above the rail it is powered from), 100 ps
* edges. rst_n rises at 3 us. The frame at sck's 50 MHz, sdi changed on sck's falling edges: csb
* falls 10 ns before the first sampling edge (5.05 us) and rises 10 ns after the last (5.19 us);
* sdi is high around b2's edge (5.15 us). The pd-high ramp ends before the frame.
xctl rst_n csb sck sdi den sel0 sel1 sel2 sel3 lpn vdd 0 lna_ctrl_gl
vrst_p rst_p 0 pwl(0 0 3u 0 3.0001u 1)
vcsb_p csb_p 0 pwl(0 1 5.04u 1 5.0401u 0 5.2u 0 5.2001u 1)
vsck_p sck_p 0 pwl(0 0
+ 5.05u 0 5.0501u 1 5.06u 1 5.0601u 0 5.07u 0 5.0701u 1 5.08u 1 5.0801u 0
+ 5.09u 0 5.0901u 1 5.10u 1 5.1001u 0 5.11u 0 5.1101u 1 5.12u 1 5.1201u 0
+ 5.13u 0 5.1301u 1 5.14u 1 5.1401u 0 5.15u 0 5.1501u 1 5.16u 1 5.1601u 0
+ 5.17u 0 5.1701u 1 5.18u 1 5.1801u 0 5.19u 0 5.1901u 1 5.20u 1 5.2001u 0)
vsdi_p sdi_p 0 pwl(0 0 5.14u 0 5.1401u 1 5.16u 1 5.1601u 0)
brst rst_n 0 v = v(vdd)*v(rst_p)
bcsb csb 0 v = v(vdd)*v(csb_p)
bsck sck 0 v = v(vdd)*v(sck_p)
bsdi sdi 0 v = v(vdd)*v(sdi_p)
* KLU in place of SPARSE: the same time points, iterations and figures, but SPARSE's time per
* iteration tripled at ss_cold with the logic in the deck (190 CPU-s a deck against ~60 at the
* other corners; with KLU ~58 at ss_cold and tt alike)
.option klu
.control
set num_threads=1
* 1. the operating point, pd low, rst_n low
op
let vsup = v(vdd)
set vsupv = "$&vsup"
let q_op = vector(6)
let q_op[0] = i(l.xlna.xls.l1)
let q_op[1] = i(l.xlna.xll.l1)
let q_op[2] = i(vdd)
let q_op[3] = v(xlna.xcore.xnc.xa)
let q_op[4] = v(xlna.xcore.xnc.n1)
let q_op[5] = v(xlna.xcore.xnc.p1)
echo "op point: i(Ls) i(LL) i(vdd) xa n1 p1 = $&q_op"
* 2. power-up with pd low: vdd and iref from 0 in 1 us. The step is left to the tolerances up to
* 10 ns (the sources' corners are breakpoints): the logic's ~860 transistors cost the same at
* every point whether they switch or not. At tt this takes ~2000 points, 1160 of them in the
* frame's 250 ns; a 1 ns cap took 7600 and 3x the CPU time for the same figures (vbd_settle_ns
* within 0.4 ns, the others within 0.1 % of themselves).
* The sources' DC values are set to the ramp's start too: ngspice takes a source's DC value, not
* its PWL value at t = 0, for the transient's initial operating point, so without them the run
* would start powered and collapse to 0 V at t = 0 instead of starting cold.
alter @vdd[pwl] = [ 0 0 1e-6 $vsupv ]
alter @viref_on[pwl] = [ 0 0 1e-6 1 ]
alter @vdd[dc] = 0
alter @viref_on[dc] = 0
tran 1n 6.5u 0 10n
let vdd_at_start = v(vdd)[0]
print vdd_at_start
* the reset state after the ramp, rst_n low
let rwin = (time ge 1e-6) & (time le 3e-6)
let st = vector(6)
let st[0] = vecmax(rwin*abs(v(den)))
let st[1] = vecmax(rwin*abs(v(sel0)))
let st[2] = vecmax(rwin*abs(v(sel1)))
let st[3] = vecmax(rwin*abs(v(sel2)))
let st[4] = vecmax(rwin*abs(v(sel3)))
let st[5] = vecmax(rwin*abs(v(lpn)))
echo "pd low, 1-3 us, V: det_en s0 s1 s2 s3 lp = $&st"
let state_lo = vecmax(st)
* the mean of each quantity over 4.95-5.0 us (vectors of op1 are read by their plot's name)
let win = (time ge 4.95e-6) & (time le 5.0e-6)
let nwin = mean(win)
let q_tr = vector(6)
let q_tr[0] = mean(win*i(l.xlna.xls.l1))/nwin
let q_tr[1] = mean(win*i(l.xlna.xll.l1))/nwin
let q_tr[2] = mean(win*i(vdd))/nwin
let q_tr[3] = mean(win*v(xlna.xcore.xnc.xa))/nwin
let q_tr[4] = mean(win*v(xlna.xcore.xnc.n1))/nwin
let q_tr[5] = mean(win*v(xlna.xcore.xnc.p1))/nwin
echo "at 5 us:  i(Ls) i(LL) i(vdd) xa n1 p1 = $&q_tr"
let dev = 100*abs(q_tr/op1.q_op - 1)
echo "deviation, %: $&dev"
let powerup_dev_pct = vecmax(dev)
print powerup_dev_pct
* det_en's edge at lna_ctrl's output: the first point after 5 us above half the supply (1 s if
* none, which fails below)
let up = (time ge 5e-6) & (v(den) gt 0.5*$vsupv)
let t_edge = vecmin(up*time + (1 - up))
let det_en_edge_us = 1e6*t_edge
print det_en_edge_us
* vbd: the time after the edge from which it stays within 1 % of its final value, interpolated
* between the last point outside the band and the next one (the steps there reach ~10 ns)
let fin = time ge 6.3e-6
let vbd_fin = mean(fin*v(xlna.vbd))/mean(fin)
print vbd_fin
let vbd_err = abs(v(xlna.vbd)/vbd_fin - 1)
let outside = (time ge t_edge) & (vbd_err gt 0.01)
let t_last = vecmax(outside*time + (1 - outside)*t_edge)
let later = time gt t_last
let t_in = vecmin(later*time + (1 - later))
let e_last = vecmax((time eq t_last)*vbd_err)
let e_in = vecmax((time eq t_in)*vbd_err)
let t_x = t_last + (t_in - t_last)*(e_last - 0.01)/(e_last - e_in)
let vbd_settle_ns = 1e9*(t_x - t_edge)
if t_edge > 1e-3
  echo "det_en did not rise after the frame"
  let vbd_settle_ns = 1e6
end
* a vbd still outside the band at the end of the transient must not pass
let vbd_err_end = vbd_err[length(time) - 1]
print vbd_err_end
print vbd_settle_ns
* 3. power-up with pd high throughout: pd ramps with the supply, iref ramps on as before; to
* 4 us, before the frame. The bias lines are driven to their rails and nothing else moves: the
* step is left to the tolerances up to 20 ns.
alter @vpd[pwl] = [ 0 0 1e-6 $vsupv ]
tran 1n 4u 0 20n
let vdd_at_start_pd = v(vdd)[0]
print vdd_at_start_pd
let rwin = (time ge 1e-6) & (time le 3e-6)
let st = vector(6)
let st[0] = vecmax(rwin*abs(v(den)))
let st[1] = vecmax(rwin*abs(v(sel0)))
let st[2] = vecmax(rwin*abs(v(sel1)))
let st[3] = vecmax(rwin*abs(v(sel2)))
let st[4] = vecmax(rwin*abs(v(sel3)))
let st[5] = vecmax(rwin*abs(v(lpn)))
echo "pd high, 1-3 us, V: det_en s0 s1 s2 s3 lp = $&st"
let state_hi = vecmax(st)
let both = vector(2)
let both[0] = tran1.state_lo
let both[1] = state_hi
let powerup_state_err = vecmax(both)
print powerup_state_err
* the supply's current (the source's own is negative when it delivers) and the bias lines
let lwin = time ge 3.5e-6
let nl = mean(lwin)
let powerup_pd_ua = -1e6*mean(lwin*i(vdd))/nl
print powerup_pd_ua
let ln = vector(5)
let ln[0] = mean(lwin*abs(v(xlna.vbcg)))/nl
let ln[1] = mean(lwin*abs(v(xlna.vbn)))/nl
let ln[2] = mean(lwin*abs(v(xlna.vbnc)))/nl
let ln[3] = mean(lwin*abs(v(xlna.vbc)))/nl
let ln[4] = mean(lwin*abs(v(vdd) - v(xlna.vbpc)))/nl
echo "pd high, 3.5-4 us, V: vbcg vbn vbnc vbc (from vss) vbpc (from vdd) = $&ln"
let powerup_pd_line_mv = 1e3*vecmax(ln)
print powerup_pd_line_mv
let vbd_pd = mean(lwin*v(xlna.vbd))/nl
echo "pd high, 3.5-4 us: vbd = $&vbd_pd V"
.endc
.end
