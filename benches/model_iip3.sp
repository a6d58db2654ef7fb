cinlna-sg13 model records: the transistors' IIP3 from two tones at 4.0 and 4.1 GHz
* Not a sign-off bench (make model-records; too long for CI at every corner). The whole LNA as
* benches/dut.spice builds it, test mode off, 50 ohm source; two tones of equal available power
* {pin} dBm each, ramped in over 2 ns, 30 ns a level; fit.py iip3 reads the fundamental at 4.0 GHz
* and the third-order product at 3.9 GHz (2 f1 - f2) in v(out) over the last 10 ns (40, 41 and 39
* whole periods), IIP3 = pin + (P(f1) - P(2 f1 - f2)) / 2.
.include benches/dut.spice
.param pin=-35
brf n1 0 v = 2*sqrt(2*50*1e-3*pwr(10, pin/10))*min(time/2n, 1)*(sin(6.283185307179586*4e9*time) + sin(6.283185307179586*4.1e9*time))
rs n1 s1 50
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
foreach lvl -35 -30
  alterparam pin = $lvl
  reset
  save n1 rfin out
  tran 5p 30n 0 5p
  wrdata iip3_tr_$lvl v(n1) v(rfin) v(out)
end
.endc
.end
