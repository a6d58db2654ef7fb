cinlna-sg13 p1db: the schematic's own input 1 dB compression point at 4 GHz
* Design review F4 and F7 (the model's P1dB must be set beside this one) and the review case of the
* PMOS half of the aux pair at fast and hot (docs/review.md). A 4 GHz tone from -40 to -10 dBm available power in
* 3 dB steps, one transient a level, 25 ns each so that the coupling networks (Rb x Cc ~ 7 ns)
* and the bias reach their large-signal state; measure.py p1db takes the fundamental over the last
* 10 periods of v(n1) (source EMF), v(rfin) and v(out). Test mode off.
.include benches/dut.spice
.param pin=-40
* the tone ramps up over its first 2 ns (a hard start at the top levels stalls the solver)
brf n1 0 v = 2*sqrt(2*50*1e-3*pwr(10, pin/10))*min(time/2n, 1)*sin(6.283185307179586*4e9*time)
rs n1 s1 50
* DC block: 1 nF is 0.07 ohm at 2.4 GHz; a 1 F block makes the solver take ~16 Newton
* iterations a time point in a transient (docs/failures.md)
cb s1 rfin 1n
vden den 0 0
vs0 sel0 0 0
vs1 sel1 0 0
vs2 sel2 0 0
vs3 sel3 0 0
.control
set wr_singlescale
set wr_vecnames
foreach lvl -40 -37 -34 -31 -28 -25 -22 -19 -16 -13 -10
  alterparam pin = $lvl
  reset
  save n1 rfin out
  tran 10p 25n 0 10p
  wrdata p1db_$lvl v(n1) v(rfin) v(out)
end
.endc
.end
