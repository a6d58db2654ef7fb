cinlna-sg13 testmode, AC part: the gain the test mode must reproduce, test mode off
* A deck of its own: lna_ctrl's d_cosim (Icarus) runs one simulation a deck, so the AC analysis
* can't share the transient's deck. The same dut.spice; tm_ac.dat feeds tester.py.
.include benches/dut.spice
vs src 0 dc 0 ac 1
rs src s1 50
cb s1 rfin 1
vden den 0 0
vs0 sel0 0 0
vs1 sel1 0 0
vs2 sel2 0 0
vs3 sel3 0 0
.control
set wr_singlescale
set wr_vecnames
ac lin 17 2.4e9 4e9
wrdata tm_ac.dat v(rfin) v(out)
.endc
.end
