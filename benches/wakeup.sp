cinlna-sg13 wakeup: the 4 GHz gain's wake-up from pd, iref held on and switched; the lines' overshoot
* The architecture, Power-down and low-power mode; design review V3, V4. Run by benches/run_merged.sh,
* which writes this deck with the corner's header and the netlist with duplicate fingers merged
* (benches/merged.sh). pd's supply current and turn-off are the pdcur bench's (benches/pdcur.sp).
* Three transients, one process:
*   1. the reference: the probe tone from the pd-low operating point, 30 ns, same time step; its
*      gain over 10-30 ns is the settled value (the RF path settles in a few ns; the run carries the
*      same integration error as the wake-up runs).
*   2. wake_held_ns: the probe from t = 0 with pd high (the run's initial operating point), pd falls
*      at 10 ns with a 100 ps edge, iref held on, to 1.1 us after the edge.
*   3. wake_sw_ns: the same with iref_on rising with pd's fall (from the DC state with iref off).
* The gain is the probe's amplitude at out (the mixer load's input) over the EMF's half, demodulated
* against the tone over a sliding window of 4 periods (1 ns). The integrals of
* (v(out) - out's settled DC) * cos and * sin are taken on the simulator's own time points
* (integ), then put on the time step's grid (linearize) and differenced over the window: a window
* of whole periods on a uniform grid, whose interpolation error repeats from one window end to the
* other and cancels; taking out the settled DC keeps the integrals' 4 GHz ripple small. Each
* envelope point is placed at its window's end (conservative by half a window, 0.5 ns). A wake-up
* time is the last instant after the edge at which the gain lies outside +-0.5 dB of the settled
* value; a gain still outside at the end gives the run's end (1100 ns), a failing figure.
* overshoot_pct: the largest excursion of a bias line past its final value (the mean over the
* wake-up run's last 50 ns, 1.05-1.1 us after the edge), in % of that value, over both wake-up
* runs; vbcg, vbn, vbnc and vbc rise from vss, vbpc falls from vdd (its overshoot is how far below
* its final value it goes).
* Every figure is vector arithmetic over the whole waveform, never a meas that can fail silently.
.include benches/dut.spice
* The probe: 4 GHz at -40 dBm available from 50 ohm (EMF amplitude sqrt(8*50*0.1u) = 6.32 mV, 18 dB
* below the P1dB row's -22 dBm: linear), behind the DC block as in the other benches; vton (0 or 1) gates it.
vton ton 0 0
brf n1 0 v = v(ton)*6.3246e-3*sin(6.283185307179586*4e9*time)
rs n1 s1 50
* DC block: 1 nF is 0.04 ohm at 4 GHz (a 1 F block costs ~16 Newton iterations a point, docs/failures.md)
cb s1 rfin 1n
* test mode off, the mux off
vden den 0 0
vs0 sel0 0 0
vs1 sel1 0 0
vs2 sel2 0 0
vs3 sel3 0 0
.control
set num_threads=1
* The time step under the tone: wppp points a 4 GHz period (6: 41.7 ps), a whole number of points
* in the window and in the 10 ns before the edge, with trapezoidal integration, which does not
* damp the tone: the reference gain reads 17.07 dB at tt. Gear, the header's method, made every
* capacitor ~24 % larger and lossy at that step (12.8 dB) and read wake_held 140.6 against
* 138.3 ns at tt but 98 against 169 ns at ff_hot_hi, where 12 points a period give 162 ns
* (trapezoidal) and 163 ns (gear): gear at 6 points hid part of the settling (ngspice by hand on
* the decks of the sign-off runs of de2583d and 87e5d26; docs/failures.md, 84), at about the
* same CPU time (1048 against 983 CPU-s over the corners in those runs). The reference run has
* the same integration error at the same operating point, and only the gain against it is judged.
* The tone runs take every step at the bound (trtol = 100 leaves the truncation-error control
* no say): the same uniform grid and so the same integration error in the reference and the
* wake-up runs, and ~46k points for 1.1 us at 25 ps (~90 CPU-s a run at tt) would break the
* bench's CPU budget.
set wppp = 6
save vdd#branch vdd out pdn lpn iref_on iref xlna.vbcg xlna.vbn xlna.vbnc xlna.vbc xlna.vbpc
let w4g = 6.283185307179586*4e9
let wstepv = 250e-12/$wppp
set wstep = "$&wstepv"
let nwin = 4*$wppp
* the EMF's half: the available voltage across a matched 50 ohm input
let vav = 6.3246e-3/2

* the supply's value, for the sources' levels
op
let vsup = v(vdd)
set vsupv = "$&vsup"

* 1. the reference: the probe from the pd-low operating point, 30 ns
option trtol=100 method=trap
alter @vpd[pwl] = [ 0 0 1 0 ]
alter vton dc = 1
tran $wstep 30n 0 $wstep
let pd_ref_t0 = v(pdn)[0]
print pd_ref_t0
let win = time ge 10e-9
let vo_ref = mean(win*v(out))/mean(win)
print vo_ref
set vorefv = "$&vo_ref"
let ii = integ((v(out) - $vorefv)*cos(w4g*time))
let iq = integ((v(out) - $vorefv)*sin(w4g*time))
linearize ii iq
let n = length(time)
let hi = n - 1
let lo = n - 1 - nwin
let tw = nwin*$wstep
let ai = (ii[nwin,hi] - ii[0,lo])/tw
let aq = (iq[nwin,hi] - iq[0,lo])/tw
let g = 2*sqrt(ai*ai + aq*aq)/vav
let te = time[nwin,hi]
let win = te ge 10e-9
let g_ref = mean(win*g)/mean(win)
set grefv = "$&g_ref"
let wake_gain_ref_db = 20*log10(g_ref)
* the reference's own drift: its gain over 10-20 ns against 20-30 ns
let w1 = win & (te lt 20e-9)
let w2 = te ge 20e-9
let wake_ref_drift_db = abs(20*log10((mean(w1*g)/mean(w1))/(mean(w2*g)/mean(w2))))
print wake_gain_ref_db wake_ref_drift_db

* 2. wake-up with iref held on: pd falls at 10 ns from the pd-high operating point
alter @vpd[pwl] = [ 0 $vsupv 10e-9 $vsupv 10.1e-9 0 ]
alter @vpd[dc] = $vsupv
tran $wstep 1.11u 0 $wstep
let pd_held_t0 = v(pdn)[0]
print pd_held_t0
* Each bias line's final value (the mean over the last 50 ns), its largest excursion past it in the
* direction it travels from its pd level (up for vbcg, vbn, vbnc, vbc; down for vbpc), in % of the
* final value, and the time after the edge to 1 % of the final value (for the report, not a row).
let fin = time ge 1.06e-6
let after = time ge 10e-9
let ovmax = 0
foreach line vbcg vbn vbnc vbc vbpc
  let vl = v(xlna.$line)
  let vf = mean(fin*vl)/mean(fin)
  let dir = (vf gt vl[0]) - (vf le vl[0])
  let ovl = 100*vecmax(dir*(vl - vf))/vf
  let ovmax = (ovl gt ovmax)*ovl + (ovl le ovmax)*ovmax
  let tsl = 1e9*(vecmax(after*(abs(vl/vf - 1) gt 0.01)*time) - 10e-9)
  echo "held, $line: final $&vf V, overshoot $&ovl %, within 1 % from $&tsl ns"
end
set ovheld = "$&ovmax"
let isf = -mean(fin*i(vdd))/mean(fin)
let idd_wake_ma = 1e3*isf
print idd_wake_ma
let ii = integ((v(out) - $vorefv)*cos(w4g*time))
let iq = integ((v(out) - $vorefv)*sin(w4g*time))
linearize ii iq
let n = length(time)
let hi = n - 1
let lo = n - 1 - nwin
let tw = nwin*$wstep
let ai = (ii[nwin,hi] - ii[0,lo])/tw
let aq = (iq[nwin,hi] - iq[0,lo])/tw
let gdb = 20*log10(2*sqrt(ai*ai + aq*aq)/vav/$grefv)
let te = time[nwin,hi]
let outside = (te ge 10e-9) & (abs(gdb) gt 0.5)
let wake_held_ns = 1e9*(vecmax(outside*te) - 10e-9)
* the envelope against the settled gain, for the datasheet's wake-up curve (te, gdb columns)
set wr_vecnames
wrdata wake_held_env.dat te gdb
let fin = te ge 1.10e-6
let wake_ref_diff_db = abs(mean(fin*gdb)/mean(fin))
print wake_held_ns wake_ref_diff_db

* 3. wake-up with iref switched on with pd's fall: from the DC state with pd high and iref off
alter @viref_on[pwl] = [ 0 0 10e-9 0 10.1e-9 1 ]
alter @viref_on[dc] = 0
tran $wstep 1.11u 0 $wstep
let iref_on_sw_t0 = v(iref_on)[0]
print iref_on_sw_t0
let fin = time ge 1.06e-6
let after = time ge 10e-9
let ovmax = 0
foreach line vbcg vbn vbnc vbc vbpc
  let vl = v(xlna.$line)
  let vf = mean(fin*vl)/mean(fin)
  let dir = (vf gt vl[0]) - (vf le vl[0])
  let ovl = 100*vecmax(dir*(vl - vf))/vf
  let ovmax = (ovl gt ovmax)*ovl + (ovl le ovmax)*ovmax
  let tsl = 1e9*(vecmax(after*(abs(vl/vf - 1) gt 0.01)*time) - 10e-9)
  echo "switched, $line: final $&vf V, overshoot $&ovl %, within 1 % from $&tsl ns"
end
set ovsw = "$&ovmax"
let isf = -mean(fin*i(vdd))/mean(fin)
let idd_wake_sw_ma = 1e3*isf
print idd_wake_sw_ma
let ii = integ((v(out) - $vorefv)*cos(w4g*time))
let iq = integ((v(out) - $vorefv)*sin(w4g*time))
linearize ii iq
let n = length(time)
let hi = n - 1
let lo = n - 1 - nwin
let tw = nwin*$wstep
let ai = (ii[nwin,hi] - ii[0,lo])/tw
let aq = (iq[nwin,hi] - iq[0,lo])/tw
let gdb = 20*log10(2*sqrt(ai*ai + aq*aq)/vav/$grefv)
let te = time[nwin,hi]
let outside = (te ge 10e-9) & (abs(gdb) gt 0.5)
let wake_sw_ns = 1e9*(vecmax(outside*te) - 10e-9)
wrdata wake_sw_env.dat te gdb
let fin = te ge 1.10e-6
let wake_sw_ref_diff_db = abs(mean(fin*gdb)/mean(fin))
print wake_sw_ns wake_sw_ref_diff_db
let ovh = $ovheld
let ovs = $ovsw
let overshoot_pct = (ovh gt ovs)*ovh + (ovh le ovs)*ovs
print overshoot_pct
rusage time
.endc
.end
