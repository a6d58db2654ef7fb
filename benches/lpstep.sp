cinlna-sg13 lpstep: a change of lp settles (4 GHz gain within 0.5 dB of the new mode's) within 1 us
* The architecture, Power-down and low-power mode; design review V4. Run by benches/run_merged.sh,
* which writes this deck with the corner's header and the merged netlist (benches/merged.sh).
* Two transients, one process, the same time step:
*   REF:  lp held high from lp's operating point, the probe for 60 ns: lp's settled gain, the
*         mean over 20-60 ns (the RF path settles in a few ns).
*   STEP: the full mode from its operating point; lp rises at 175 ns and falls at 380 ns (100 ps
*         edges, where lna_ctrl's lp flop would switch as csb rises at the end of a word); the run
*         ends at 630 ns. The full mode's settled gain is the mean over 40-165 ns (the state there
*         is the operating point's).
* lp's edge comes from an ideal source, not from lna_ctrl's d_cosim as in the test-mode bench: with
* d_cosim in the deck ngspice holds its step near 11.5 ps instead of 23 ps, and the bench took 206
* CPU-s at tt (docs/failures.md, 78). The port's write of lp is the ctrl_spice bench's (the flow's
* netlist in transistors, every corner), the flop's delay from csb a few hundred ps of the 1 us.
* lp_on_ns, lp_off_ns: from each edge, the last instant the gain lies outside +-0.5 dB of the
* settled value of the mode it goes to, within the 205 ns (lp on) and 250 ns (lp off) to the next
* edge or the run's end; a gain still outside at the window's end gives the window plus the 1000 ns
* row, a failing figure. The settled values are the operating points', so a gain that enters the
* band and stays there to the window's end has settled.
* The gain: the probe's amplitude at out over the EMF's half, demodulated against the tone over a
* sliding window of 4 periods (1 ns) on the step's grid, as in benches/wakeup.sp. At 25 ps, 10
* points a period with the step left to the tolerances, the bench gave lp on 23.7 ns, off 27.2 ns
* at tt for 76 CPU-s.
.include benches/dut.spice
* the probe: 4 GHz at -40 dBm available from 50 ohm (EMF amplitude 6.32 mV, linear), DC block as
* in the other benches
brf n1 0 v = 6.3246e-3*sin(6.283185307179586*4e9*time)
rs n1 s1 50
cb s1 rfin 1n
* test mode off, the mux off
vden den 0 0
vs0 sel0 0 0
vs1 sel1 0 0
vs2 sel2 0 0
vs3 sel3 0 0
.control
set num_threads=1
* 6 points a 4 GHz period (41.7 ps), every step at the bound (trtol = 100), trapezoidal, as in
* benches/wakeup.sp: the same uniform grid and so the same integration error in both runs; only
* the gain against its mode's settled value is judged. Gear at this step read the gain ~4 dB low
* and the settling wrong: lp on 30.8, off 28.1 ns at tt against 21.1 and 25.1 ns trapezoidal,
* and at ff_hot_hi on 33.2 against 44.7 ns, where 12 points a period give 43.2 (trapezoidal) and
* 42.4 ns (gear) (ngspice by hand on the decks of the sign-off runs of de2583d and 87e5d26;
* docs/failures.md, 84), at the same CPU time (301 against 307 CPU-s over the corners)
set wppp = 6
option trtol=100 method=trap
save vdd#branch vdd out lpn
let w4g = 6.283185307179586*4e9
let wstepv = 250e-12/$wppp
set wstep = "$&wstepv"
let nwin = 4*$wppp
let vav = 6.3246e-3/2
op
let vsup = v(vdd)
set vsupv = "$&vsup"

* REF: lp high from its operating point
alter vlp dc = $vsupv
tran $wstep 60n 0 $wstep
let lp_ref_at_start = v(lpn)[0]
print lp_ref_at_start
let win = time ge 20e-9
let vo_dc = mean(win*v(out))/mean(win)
set vodc = "$&vo_dc"
let ii = integ((v(out) - $vodc)*cos(w4g*time))
let iq = integ((v(out) - $vodc)*sin(w4g*time))
linearize ii iq
let n = length(time)
let hi = n - 1
let lo = n - 1 - nwin
let tw = nwin*$wstep
let ai = (ii[nwin,hi] - ii[0,lo])/tw
let aq = (iq[nwin,hi] - iq[0,lo])/tw
let g = 2*sqrt(ai*ai + aq*aq)/vav
let te = time[nwin,hi]
let win = te ge 20e-9
let g_lp = mean(win*g)/mean(win)
set glpv = "$&g_lp"
let lp_gain_db = 20*log10(g_lp)
print lp_gain_db

* STEP: the full mode, lp up at 175 ns and down at 380 ns
alter vlp dc = 0
alter @vlp[pwl] = [ 0 0 175e-9 0 175.1e-9 $vsupv 380e-9 $vsupv 380.1e-9 0 ]
tran $wstep 630n 0 $wstep
let lp_step_at_start = v(lpn)[0]
print lp_step_at_start
let win = (time ge 40e-9) & (time le 165e-9)
let vo_dc = mean(win*v(out))/mean(win)
set vodc = "$&vo_dc"
let ii = integ((v(out) - $vodc)*cos(w4g*time))
let iq = integ((v(out) - $vodc)*sin(w4g*time))
linearize ii iq
let n = length(time)
let hi = n - 1
let lo = n - 1 - nwin
let tw = nwin*$wstep
let ai = (ii[nwin,hi] - ii[0,lo])/tw
let aq = (iq[nwin,hi] - iq[0,lo])/tw
let g = 2*sqrt(ai*ai + aq*aq)/vav
let te = time[nwin,hi]
let wf = (te ge 40e-9) & (te le 165e-9)
let g_full = mean(wf*g)/mean(wf)
let full_gain_db = 20*log10(g_full)
print full_gain_db
* lp on: from the edge's start at 175 ns to the next edge's start, against lp's settled gain (REF)
let gdb = 20*log10(g/$glpv)
let w = (te ge 175e-9) & (te lt 380e-9)
let outs = w & (abs(gdb) gt 0.5)
let tl = vecmax(outs*te)
let tl = (tl gt 175e-9)*tl + (tl le 175e-9)*175e-9
let at_end = vecmax(outs*(te ge 379e-9))
let lp_on_ns = (1 - at_end)*1e9*(tl - 175e-9) + at_end*1205
let we = (te ge 330e-9) & (te lt 380e-9)
let lp_on_end_db = abs(20*log10(mean(we*g)/mean(we)/$glpv))
* lp off: from the edge's start at 380 ns, against the full mode's settled gain
let gdb = 20*log10(g/g_full)
let w = te ge 380e-9
let outs = w & (abs(gdb) gt 0.5)
let tl = vecmax(outs*te)
let tl = (tl gt 380e-9)*tl + (tl le 380e-9)*380e-9
let at_end = vecmax(outs*(te ge 629e-9))
let lp_off_ns = (1 - at_end)*1e9*(tl - 380e-9) + at_end*1250
let we = te ge 580e-9
let lp_off_end_db = abs(20*log10(mean(we*g)/mean(we)/g_full))
print lp_on_ns lp_off_ns lp_on_end_db lp_off_end_db
rusage time
.endc
.end
