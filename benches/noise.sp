cinlna-sg13 noise: noise figure from .noise, 2.4-5 GHz, source at T0 = 290 K
* The 50 ohm source is noiseless (noisy=0): measure.py adds its 4 k T0 Rs, F = 1 + in^2/(4 k T0 Rs),
* with in the input-referred noise at the source (design review F5). No device is named here, so
* the deck runs on extracted cells too; the contributors' shares are benches/noise_shares.sp, a
* schematic-only diagnostic (`make noise-shares`; design review G4).
.include benches/dut.spice
vs src 0 dc 0 ac 1
rs src s1 50 noisy=0
cb s1 rfin 1
vden den 0 0
vs0 sel0 0 0
vs1 sel1 0 0
vs2 sel2 0 0
vs3 sel3 0 0
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
noise v(out) vs lin 27 2.4e9 5e9 1
setplot noise1
wrdata noise.dat inoise_spectrum
.endc
.end
