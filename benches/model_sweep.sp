cinlna-sg13 model, the transistors' level sweep at 4 GHz: the cubic's source and their own P1dB
* Run by benches/model.sh at the corner signoff gives, on the same netlists (lna_cg and lna_nc
* extracted); design review F7, G3. The whole LNA as benches/dut.spice builds it, test mode off,
* from a 50 ohm source. One transient: the tone's available power stepped from -40 dBm to past
* the transistors' own 1 dB point (python/cinlna/fit.py, LEVELS_DBM: 1 dB apart from -20 to
* -8 dBm), the first level held 10 ns (the tone ramped in over 2 ns: a hard start at the top
* levels stalls the solver), each next 7 ns after a 0.5 ns step; fit.py reads the fundamental
* of v(n1), v(rfin) and v(out) over the last 10 periods of each level. A level starts from the
* large-signal state of the one below, so 7 ns (the coupling networks' Rb Cc ~ 7 ns) stands for
* the 25 ns of a cold start. The amplitude's PWL is written by fit.py staircase (staircase.inc).
* Trapezoidal integration at 10 ps (25 points a period), which does not damp the tone as gear
* does: against trapezoidal at 5 ps the gain of every level reads 0.022 dB low at tt (gear at
* 5 ps, the former setting: 0.030 dB low; gear at 10 ps put P1dB 0.24 dB high), for 54 CPU-s
* against gear's 86 (ngspice by hand on the tt netlist, one thread; docs/failures.md, 84).
.include benches/dut.spice
.include staircase.inc
brf n1 0 v = v(am)*sin(6.283185307179586*4e9*time)
rs n1 s1 50
* DC block: 1 nF is 0.04 ohm at 4 GHz; a 1 F block makes the solver take ~16 Newton iterations
* a time point in a transient (docs/failures.md)
cb s1 rfin 1n
vden den 0 0
vs0 sel0 0 0
vs1 sel1 0 0
vs2 sel2 0 0
vs3 sel3 0 0
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save n1 rfin out
* stop: the staircase's last level end (fit.py refuses a table short of it)
option method=trap
tran 10p 122n 0 10p
wrdata model_tr_sweep.dat v(n1) v(rfin) v(out)
.endc
.end
