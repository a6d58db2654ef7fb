cinlna-sg13 powerup: the LNA reaches its operating point from a cold start, and det_en wakes vbd
* Design review G4 and R5. The deck first finds the operating point (.op, test mode off), then
* ramps vdd and iref from 0 in 1 us with real edges (PWL) and runs a transient. At 5 us the
* quantities that survive extraction -- Ls's current (M1's), LL's current (Mc's), the supply's
* current, and the labelled inner nets xa, n1, p1 of lna_nc -- must lie within 1 % of the .op's;
* powerup_dev_pct is the largest relative deviation of the six, in %. No device-named vector:
* extraction renames devices. Then det_en rises (100 ps edge, as a logic output) at 5.2 us and
* vbd must come within 1 % of its final value, the mean of vbd over the transient's last 200 ns
* (1.1-1.3 us after the edge); vbd_settle_ns is the time from the edge to the last point outside
* that band. (A second .op with det_en high has no defined answer since lna_det holds its zero on
* a capacitor once det_en has risen: it failed and its silent transient fallback gave vbd = 0,
* docs/failures.md.) Both figures come
* from vector arithmetic over the whole waveform, never from a meas that could fail and keep an
* old value (the kit and tool notes).
.include benches/dut.spice
* the source as in the other benches: 50 ohm behind a DC block
rs s1 0 50
cb s1 rfin 1n
* det_en low for the power-up, then a rising edge at 5.2 us; the mux stays off
vden den 0 dc 0 pwl(0 0 5.2u 0 5.2001u {vdd})
vs0 sel0 0 0
vs1 sel1 0 0
vs2 sel2 0 0
vs3 sel3 0 0
.control
set num_threads=1
* 1. the operating point, test mode off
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
* 2. power-up: vdd and iref from 0 in 1 us
alter @vdd[pwl] = [ 0 0 1e-6 $vsupv ]
alter @iref[pwl] = [ 0 0 1e-6 50e-6 ]
tran 1n 6.5u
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
* vbd: last time after the edge at which it lies outside 1 % of its final value
let fin = time ge 6.3e-6
let vbd_fin = mean(fin*v(xlna.vbd))/mean(fin)
print vbd_fin
let vbd_err = abs(v(xlna.vbd)/vbd_fin - 1)
let after = time ge 5.2e-6
let outside = after & (vbd_err gt 0.01)
let t_last = vecmax(outside*time)
let vbd_settle_ns = 1e9*(t_last - 5.2e-6)
* a vbd still outside the band at the end of the transient must not pass
let vbd_err_end = vbd_err[length(time) - 1]
print vbd_err_end
print vbd_settle_ns
.endc
.end
