* Known answer for measure.py noise: a matched 50 ohm pi pad of voltage ratio 2 (6.0206 dB)
* at T0 = 290 K (16.85 C); source and load resistors noiseless, so only the pad makes noise.
* Pi pad for Z0 = 50, ratio K = 2: shunt Z0 (K+1)/(K-1) = 150, series Z0 (K^2-1)/(2K) = 37.5.
.temp 16.85
V1 src 0 dc 0 ac 1
Rs src rfin 50 noisy=0
Ra rfin 0 150
Rb rfin out 37.5
Rc out 0 150
RL out 0 50 noisy=0
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
noise v(out) V1 lin 27 2e9 6e9
setplot noise1
wrdata noise.dat inoise_spectrum
.endc
.end
