v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {lna_cg: common-gate input stage of cinlna-sg13 (the architecture, Cells and ports).
M1's source is the pad node rfin (DC to vss through the off-core choke Ls), gate at vbcg
(AC ground through Cg), drain d into R1. Rin = 1/gm1' with R1 and ro1 sets the 50 ohm match.} -200 -580 0 0 0.3 0.3 {}
N 320 -420 320 -330 {lab=vdd}
N 320 -270 320 -130 {lab=d}
N 320 -200 480 -200 {lab=d}
N 320 -70 320 60 {lab=rfin}
N 320 -100 380 -100 {lab=vss}
N 40 -100 280 -100 {lab=vbcg}
N 140 -100 140 -70 {lab=vbcg}
N 140 -10 140 60 {lab=vss}
C {iopin.sym} 320 -420 3 0 {name=p4 lab=vdd}
C {ipin.sym} 40 -100 0 0 {name=p1 lab=vbcg}
C {opin.sym} 480 -200 0 0 {name=p3 lab=d}
C {iopin.sym} 320 60 1 0 {name=p2 lab=rfin}
C {iopin.sym} 140 60 1 0 {name=p5 lab=vss}
C {lab_pin.sym} 380 -100 2 0 {name=l1 lab=vss}
C {sg13g2_pr/rppd.sym} 320 -300 0 0 {name=R1 w=4e-6 l=5.0e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {R1 ~340 ohm (rppd 4 x 5.0 um): d 0.495 V at tt with M1's 2.06 mA; 0.408 V at ss_hot,
the lowest of the 1.08 V corners (M1 still 164 mV over Vdsat there). Longer than before
for the Rs/R1 noise term; gmc R1 = gma Rs is then met with the smaller Mc. Node d's pole,
core drawn: A1 = v(d)/v(rfin) 4.25 at -20.5 deg at 2.4 GHz, 3.74 at -31.2 deg at 4 GHz,
3.45 at -35.5 deg at 5 GHz (single-pole reading 24 ps, 6.6 GHz); the aux path lags as much
through xa, so M1's noise is suppressed 11.8 dB at 4 GHz (design review T5).} 360 -380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -100 0 0 {name=M1 l=0.13u w=64u ng=80 m=1 model=sg13_lv_nmos spiceprefix=X}
T {M1: 2.06 mA at tt = 80 fingers x 25.8 uA (set by the vbcg replica in lna_bias,
one 0.8 um finger of the same shape); rfin 23 mV, Vds - Vdsat 251 mV (the ac bench's
sense copy). With R1, Rin 51.9 ohm at 4 GHz (ac: rin_4g_ohm). W is kept to 64 um:
its Cgs (~0.15 pF) is part of the 0.8 pF budget at rfin (design review F1).} 420 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 140 -40 0 0 {name=Cg model=cap_cmim w=40e-6 l=40e-6 m=1 spiceprefix=X}
T {Figures at tt, core drawn and extracted: the ac bench's op prints in the sign-off run
(d, rfin, the currents, the sense copies' Vds - Vdsat; signoff run signoff/cinlna.toml)
and A1 from the core_ac bench (signoff run signoff/lna_core.toml); d at 1.08 V: the
same ac run at ss_cold, ss_hot, ff_hot_lo and ss_bcs_hot (0.408-0.512 V).} 480 -480 0 0 0.2 0.2 {}
T {Cg = 2.4 pF (40 x 40 um MIM): holds M1's gate
at AC ground; |Z| < 28 ohm at 2.4 GHz,
small beside 1/gm1 (F: >= 2 pF).} -200 -10 0 0 0.2 0.2 {}
