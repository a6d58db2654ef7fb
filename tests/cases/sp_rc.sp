* Known answer for measure.py sp: series R1, shunt C1, series R2 between 50 ohm ports.
* tests/test_measure.py computes its S-parameters from the ABCD matrix of the same values.
V1 p1 0 dc 0 ac 1 portnum 1 z0 50
R1 p1 a 30
C1 a 0 1p
R2 a p2 10
V2 p2 0 dc 0 portnum 2 z0 50
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
sp lin 71 1e9 8e9
wrdata sp.dat s_1_1 s_2_1 s_1_2 s_2_2
.endc
.end
