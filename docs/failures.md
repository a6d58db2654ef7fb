# cinlna-sg13: design failures met, with cause and fix

One note for each failure met while designing; the newest at the end. Figures name the run
that showed them (`signoff sim signoff/cinlna.toml BENCH --corner C --samples 0` unless said).

## Issue 2: whole amplifier, first cut

1. **Aux NMOS in triode, gma 17 mS** (first sizing, ideal bias sources, tt). n1 sat at
   0.05-0.1 V because vbnc was too low, so Mn ran at Vds below its Vdsat. Fix: vbnc from a
   replica of one Mnc finger over Rn (8 kohm x 25 uA = 0.2 V), which holds n1 at 0.2 V.
2. **NF 5.3-5.9 dB at tt** with gma 17-23 mS (aux pair at 1.2 mA, Mn 32 um, Mp 80 um). The
   aux pair's drain noise dominated (noise shares Mp 0.25, Mn 0.14), as the budget's
   gamma/(gma Rs k^2) term says. Fix: aux pair at 1.8 mA with Mn 90 um and Mp 224 um, Cc_n
   and Cc_p scaled to keep k ~ 0.85, R1 raised to 300 ohm (Rs/R1 term) with Mc cut to
   gmc = gma Rs/R1. NF went to 4.1 dB at tt.
3. **A smaller choke to recentre S11 cost NF at 2.4 GHz.** Ls 3.4 nH brought S11 at 5 GHz
   from -10.1 to -10.9 dB but raised NF at 2.4 GHz by 0.2 dB (tt) and 0.3 dB (ss_hot): the
   choke's uncancelled loss G_Ls Rs = w0 Rs/(Q w^2 Ls) grows as Ls falls (review F5). Fix:
   Ls back to 4 nH; S11 at 5 GHz stays near -9.7 dB at tt, inside the -7 dB row.
4. **Bias currents 20 % low at ss_hot.** The PMOS/NMOS mirrors at L = 0.13 um lost current
   to channel-length modulation at 1.08 V (M1 1.52 mA at ss_hot against 1.89 at tt), and NF
   at ss_hot was 5.5-5.8 dB. Fix: mirror devices (Mref, Ms1, Ms2, Mpm, P1-P5) at L = 0.5 um;
   replicas keep the L and finger of the device they bias. NF at ss_hot fell to 5.0 dB.
5. **ac and stab biased different circuits (review F2, found here in the other direction).**
   The ac bench's 50 ohm source carried 0.35 mA of M1's DC (rfin at 17 mV), the stab bench's
   DC-blocked port none, so the op voltages differed. Fix: every bench drives rfin through an
   ideal DC block; ac and stab now print equal op voltages.
6. **d_cosim's Icarus simulation can't be reused across analyses.** In one deck, an `ac`
   before the `tran` ran the VVP; the transient then printed "This VVP simulation has
   already run" and the co-simulator's port counts came out 3/0 and 5/0, so the mux had no
   control. Fix: testmode is a command bench with two decks, the AC gain in its own
   (the ac bench's deck, benches/ac.sp) and one transient with both tones in turn.
7. **`meas` does not work on a noise analysis** (feedcut: "measure limited to tran, dc,
   sp, or ac analysis"). Fix: feedcut writes wrdata tables that measure.py reads, as noise does.
8. **wrdata of a per-level file name**: `p1db_$lvl.dat` is read as the variable `lvl.dat`.
   Fix: files named `p1db_$lvl` with no extension.
9. **lna_det's reading falls as the tone grows** (its follower tracks the load node, which
   drops with detected current), and the tester procedure refused falling readings as
   non-monotonic. Fix: tester.py takes the detector's sense (`--sense falling`) and still
   refuses readings that do not move the way the sense says.

## Met while designing the mux, the detector and the measurement code

10. **Mux dead zone at ss_cold** (lna_mux): 10 um transmission gates peaked at 12.8 kohm near
    0.55 V at 1.08 V, -40 C, slow: Vthn + |Vthp| nears the supply (F6). Fix: 100 um gates
    (20 x 5 um), peak ~1.0 kohm.
11. **Icarus 13: `$isunknown({det_en, s})` always returned 1** in lna_ctrl's bench. Fix: each
    output tested on its own; the bench says why.
12. **Settling decks stopped with "Timestep too small" at abstol=1e-15.** Fix: reltol=1e-6,
    vntol=1e-9 with the default abstol.
13. **Detector with a plain resistive load gave din differences of 0.75 mV at tt:** the load
    was capped by Md's and the mirror's output resistance. Fix: Md cascoded (Mc), the replica
    cascoded (Mcb), an 8:7 PMOS mirror returns most of the replica's current so that Rl
    (115 kohm) carries ~1.9 uA; din difference 1.0 mV at ss_hot.
14. **Slow detector load node** (14-20 ns): Md doubled and Rl halved, ~6 ns.
15. **vbd kicked by level steps** through the follower sink's Cgd moved din (+1.6 dB ratio
    error). Fix: cascoded Md, and vbd from lna_bias at <= 1 kohm (Mdr at 48 uA) with 2 pF.
16. **A local mirror for the follower sink leaked 63 nA with the detector off.** Fix: the
    sink's gate on vbd directly (19 nA at tt remains: open, see docs/review.md).
17. **tester.py rejected `--levels -44,-34`** (argparse takes a value starting with '-' for an
    option). Fix: such values are joined as `--levels=-44,-34`.
18. **A read at the end of the transient was refused** (800 ns x 1e-9 rounds past the last
    time point). Fix: a rounding slack of 1e-9 of the waveform span.
19. **Transients 8x slower than they need be.** The benches' 1 F DC block at the pad made
    ngspice take ~16 Newton iterations a time point (p1db: 20 s a level; testmode's first
    transient on course for ~25 min a corner). Fix: the transient benches use 1 nF (0.07 ohm
    at 2.4 GHz): ~3 iterations a point, 0.5 s against 3.9 s for a 5 ns test.
20. **p1db at -4 and -7 dBm**: the solver stalled ("Timestep too small" at -4 dBm; time
    points 1e-19 s apart at -7 dBm, which measure.py refuses as a garbled scale). Fix: the
    sweep stops at -10 dBm, well past the 1 dB point, and the tone ramps up over 2 ns.
21. **ngspice hung in d_cosim during a CI run** (testmode at ff_cold, on a fresh clone): both
    ngspice threads sat in futex waits, 13 minutes with no CPU time. ngspice 45 runs Icarus in a
    second thread and hands over by pthread condition variables waited on with no predicate, so
    a lost wake-up leaves both threads waiting; the same deck had run at that corner before.
    Fix in the bench, not the tool: testmode.sh watches each ngspice run's CPU time, kills a run
    that has used none for 120 s and runs it again, saying so in its log, three attempts in all;
    a third hang fails the bench. A second hang (ss_hot, the next CI run) showed one rerun was
    too few. The co-simulation itself is still ngspice's (listed in signoff/pending).
22. **testmode failed on a fresh clone in /tmp/ci.VD5M**: "/tmp/ci.vd5m/.../lna_ctrl.vvp: Unable to
    open input file". ngspice lower-cases the .model line, the d_cosim path included, so any
    upper-case letter in the project's path broke the test mode (an earlier clone's path had
    happened to work). Fix: testmode.sh copies the .vvp into the run folder, where ngspice runs,
    and names it there by a relative, lower-case name.

## The drawn core

Review repairs met before the core is drawn: wire loads, the detector pair under mismatch,
power-up, and the corner crossings (docs/corners.md).

23. **The detector pair's conversion differed by up to 1.98 dB under mismatch** (detpair,
    `signoff sim signoff/cinlna.toml detpair --corner ss_cold --samples 30`: 4 of 30 samples
    over the 1.2 dB row, samples 5, 7, 11, 17; readings 0.151-0.397 V). Cause: lna_det's PMOS
    mirror returned 7/8 of the replica's current, so Rl carried ~1.5 uA and dropped only
    ~0.2 V, leaving Mp2 ~0.1 V above its Vdsat at 1.08 V, -40 C. The Md-Mr offset (Vt sigma
    ~2.8 mV at gm/Id ~23, ~0.6 uA) moves x by ~60 mV sigma; in sample 5 it lifted x to 0.98 V,
    Mp2's Vsd fell to 0.100 V against a Vdsat of 0.104 V, and Rl || ro(Mp2) collapsed with the
    conversion. The readings' differences cancel the offset, but not the load it spoils. Fix:
    Mp2 6 fingers of 8 (Rl ~3 uA, ~0.35 V), so Mp2 keeps ~0.25 V; Mf 60 um (was 20) lifts dout
    back by ~40 mV toward the mux and Mt's headroom. Wider or longer PMOS mirror devices
    helped less (1.94 dB at 3x W) and slowed x and y. After: 30 samples met, worst 0.60 dB
    (sample 7), readings 0.100-0.370 V. The price, seen in testmode: the output detector
    compresses more over its large P1-P2 step (~100-140 mV at dout), so the nominal test-mode
    error rose, at ss_cold from 0.003/0.26 dB to 0.20/0.39 dB (2.4/4 GHz) and at the crossing
    ff_wcs_hot from 0.016/0.27 to 0.67/0.53 dB (the ratio change alone gave 0.66/0.53 there;
    Mf alone changed nothing; all at 12.5 ps a step). With the 6.25 ps step of item 26 the
    test-mode error is 0.15/0.24 dB at ss_cold, 0.11/0.23 dB at tt and 0.64/0.43 dB at
    ff_wcs_hot, the worst crossing (docs/corners.md): inside the 1.5 dB rows, and the sum of
    nominal error and pair mismatch (0.64 + 0.60 dB) is now inside 1.5 dB where it was not
    (0.27 + 1.98 dB).
25. **The output detector has no room left at 1.08 V, -40 C under mismatch** (detpair's third
    level, the -34 dBm tone 19 dB up as dout's detector sees it at ss_cold: readings down to
    1.1 mV in 30 samples, 0.086 V without mismatch, 0.237 V at tt). Cause: at 1.08 V the supply is shared by
    Mp2's headroom, Mf's Vgs (~0.52 V cold) and dout, which must hold Mt's Vdsat (~0.1 V) plus
    dout's own ~150 mV step at P2 plus +-3 sigma of the Md-Mr offset (~50 mV sigma at dout):
    about 1.16 V is needed. Not mended: it needs a detector whose offset does not reach its
    load (an auto-zeroed mirror held before the tones, or a lower-shift output stage). Open in
    signoff/pending (det_window_mismatch).
26. **testmode_settle reads 6-9 uV at ff_cold and ff_wcs_hot** (testmode; 9.29 uV at ff_cold
    after item 23, 9.15 uV at ff_wcs_hot before it). Cause: not slow settling. The 20 ns window
    means of the last reading (dout at -34 dBm, 4 GHz) wander by +-10 uV from one window to the
    next long after the step has settled, while the 2.4 GHz readings hold to 0.5 uV: the
    transient's accuracy at 4 GHz (20 time steps a period at reltol 1e-4) puts jitter of that
    size on the detected level (design review, less serious: a 0.4 V node is resolved to ~40 uV
    at reltol 1e-4). Fix: testmode's transient takes at most 6.25 ps a step (1/40 of the 4 GHz
    period): at ff_cold settle_uv 0.07 uV and err_4g_db 0.19 dB (0.31 dB at 12.5 ps), for
    ~45 % more run time.
24. **NF 5.46 dB at ss MOS with best-case rppd and MIM, 1.08 V, 85 C** (crossings, noise at
    ss_bcs_hot: 0.04 dB inside the 5.5 dB row before extraction; gain 13.1 dB, the lowest of any
    corner). Cause: low R1 and RL (best-case rppd) raise the Rs/R1 and RL noise terms and lower
    the gain; the locked ss_hot corner pairs slow MOS with worst-case rppd, which hides it. Not
    mended in this round (lna_cg and lna_nc are being drawn); kept as the project corner
    ss_bcs_hot in signoff/cinlna.toml, so CI holds every row there.
