cinlna-sg13 pdcur: supply current in the full mode, in lp and in pd; pd's turn-off
* The architecture, Power-down and low-power mode; design review V3. Run by benches/run_merged.sh,
* which writes this deck with the corner's header and the netlist with duplicate fingers merged
* (benches/merged.sh). No tone, so the bench is short (the planted bias-line fault aims at it).
* Three transients, one process:
*   1, 2. pd low, 200 ns from the operating point, lp low then high: idd_full_ma and idd_lp_ma,
*      the mean supply current over 150-200 ns (the kit notes: a failed .op silently becomes a
*      transient one, so currents come from a transient after settling).
*   3. from the pd-low state, pd rises at 20 ns (100 ps edge) with iref held on, 5 us: ipd_ua, the
*      mean over 4.5-5 us; pd_off_ns and pd_off_tt_ns, the time from the edge until the supply
*      current stays under 5 uA and 1 uA.
* Every figure is vector arithmetic over the whole waveform, never a meas that can fail silently.
.include benches/dut.spice
* no tone: the source's 50 ohm behind the DC block, as in the other benches
rs s1 0 50
cb s1 rfin 1n
* test mode off, the mux off
vden den 0 0
vs0 sel0 0 0
vs1 sel1 0 0
vs2 sel2 0 0
vs3 sel3 0 0
.control
set num_threads=1
save vdd#branch vdd pdn lpn
* 1. full mode, no tone
tran 1n 200n
let vsup = vecmax(v(vdd))
set vsupv = "$&vsup"
let win = time ge 150e-9
let idd_full_ma = -1e3*mean(win*i(vdd))/mean(win)
print idd_full_ma

* 2. lp high, no tone (vlp at the supply, benches/dut.spice)
alter vlp dc = $vsupv
tran 1n 200n
let vlp_end = v(lpn)[length(time) - 1]
print vlp_end
let win = time ge 150e-9
let idd_lp_ma = -1e3*mean(win*i(vdd))/mean(win)
print idd_lp_ma
alter vlp dc = 0

* 3. pd rises at 20 ns, iref held on, no tone, 5 us. The switches put the lines on the rails and
* iref's pin at vdd (its compliance, dut.spice) within ~40 ns, and the supply current is under
* 1 uA within ~70 ns at tt (pd_off_tt_ns); what is left is junction and subthreshold leakage,
* with no time constant longer than that. 4.5-5 us is 3.5 us past the pd_off row's 1 us bound;
* ipd_drift_ua, the change of the mean from 4.0-4.5 us to 4.5-5 us, shows that it no longer moves.
alter @vpd[pwl] = [ 0 0 20e-9 0 20.1e-9 $vsupv ]
tran 1n 5u
let pd_at_end = v(pdn)[length(time) - 1]
print pd_at_end
let isup = -i(vdd)
let late = time ge 4.5e-6
let ipd_ua = 1e6*mean(late*isup)/mean(late)
let mid = (time ge 4.0e-6) & (time lt 4.5e-6)
let ipd_drift_ua = 1e6*abs(mean(mid*isup)/mean(mid) - mean(late*isup)/mean(late))
let after = time ge 20e-9
let t5 = vecmax(after*(abs(isup) gt 5e-6)*time)
let pd_off_ns = 1e9*(t5 - 20e-9)
let t1 = vecmax(after*(abs(isup) gt 1e-6)*time)
let pd_off_tt_ns = 1e9*(t1 - 20e-9)
print ipd_ua ipd_drift_ua pd_off_ns pd_off_tt_ns
rusage time
.endc
.end
