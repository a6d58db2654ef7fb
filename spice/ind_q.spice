* ind_q: lumped inductor model of cinlna-sg13 (the architecture, Cells and ports).
* L in series with R = 2*pi*f0*l/q: the given Q at f0 (3.5 GHz), a Q that grows with frequency
* above it, as a spiral's does below its peak. Input choke Ls: q = 8; load LL: q = 6.
* The resistor makes thermal noise (.noise counts the choke's loss, F5).
.subckt ind_q a b l=1n q=8 f0=3.5e9
L1 a m {l}
R1 m b {2*3.141592653589793*f0*l/q}
.ends ind_q
