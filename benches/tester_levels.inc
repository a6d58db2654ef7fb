* The production tester's two tone levels, available power into the pad in dBm (architecture, Test
* mode; design review F10, V5). The one place they are set: the test-mode decks
* (benches/testmode_tran.sp, benches/detpair.sp, benches/hold.sh) include this file, and
* python/cinlna/tester.py reads its default levels from it (benches/testmode.sh passes none).
.param p1_dbm=-45 p2_dbm=-35
* EMF amplitude of a 50 ohm source giving that available power: A = 2 sqrt(2 Rs P)
.param a1={2*sqrt(2*50*1e-3*pow(10, p1_dbm/10))} a2={2*sqrt(2*50*1e-3*pow(10, p2_dbm/10))}
