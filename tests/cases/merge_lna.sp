merge_lna: the whole LNA at tt, the core extracted, for the merge's known-answer test
* tests/test_merge.py writes the kit's tt header and one `.include` of the cells (the extraction
* of lna_cg and lna_nc as Magic wrote it, or merged by python/cinlna/merge.py, and the schematic
* cells) above this deck, and makes the dut's paths absolute. Test mode off; the pad driven from
* 50 ohm: AC 1-8 GHz, then 20 ns of a 4 GHz tone at -35 dBm available power (EMF 11.247 mV) at a
* fixed step of 6.25 ps, as the test-mode bench's 4 GHz deck takes it.
.include benches/dut.spice
vs src 0 dc 0 ac 1 sin(0 11.247m 4e9)
rs src s1 50
cb s1 rfin 1n
vden den 0 0
vs0 sel0 0 0
vs1 sel1 0 0
vs2 sel2 0 0
vs3 sel3 0 0
.options method=gear reltol=1e-4
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac lin 71 1e9 8e9
wrdata merge_ac.dat v(rfin) v(out)
tran 6.25p 20n 0 6.25p
wrdata merge_tran.dat v(rfin) v(out) v(xlna.xcore.d)
.endc
.end
