* Known answer for measure.py ac: an RC network at the pad, driven from 50 ohm, EMF 1 V.
* Z(rfin) = Rp || Cp || (R2 + 1/(jwC2)); S11 = (Z - 50)/(Z + 50); v(out)/v(rfin) = 1/(1 + jwR2C2).
* tests/test_measure.py holds the same element values.
V1 src 0 dc 0 ac 1
Rs src rfin 50
* Rp, Cp: a pad that is neither matched nor pure, S11 about -10 to -4 dB over the band
Rp rfin 0 100
Cp rfin 0 0.5p
* R2, C2: a low-pass to out with its corner (4 GHz) inside the band
R2 rfin out 200
C2 out 0 0.2p
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac lin 701 1e9 8e9
wrdata ac.dat v(rfin) v(out)
.endc
.end
