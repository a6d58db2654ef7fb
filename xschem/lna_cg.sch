v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {lna_cg: common-gate input stage of cinlna-sg13 (architecture.md, Cells and ports).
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
C {sg13g2_pr/rppd.sym} 320 -300 0 0 {name=R1 w=4e-6 l=4.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {R1 ~ 300 ohm (rppd 4 x 4.4 um): Rs/R1 noise term ~ 0.17, d ~ 0.6 V at tt,
>= 0.45 V at 1.08 V; 4 um wide for the 2 mA and low mismatch.
R1 C_d ~ 300 ohm x 60 fF keeps the node-d pole above 8 GHz.} 360 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -100 0 0 {name=M1 l=0.13u w=64u ng=80 m=1 model=sg13_lv_nmos spiceprefix=X}
T {M1: 2.1 mA at tt = 80 fingers x ~26 uA (the vbcg replica in lna_bias carries 25 uA,
one 0.8 um finger of the same shape).
gm1 ~ 18 mS + gmb; with R1 and ro1, Rin ~ 46 ohm (ac: rin_4g_ohm). W is kept to 64 um:
its Cgs (~0.15 pF) is part of the 0.8 pF budget at rfin (F1).} 420 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 140 -40 0 0 {name=Cg model=cap_cmim w=40e-6 l=40e-6 m=1 spiceprefix=X}
T {Cg = 2.4 pF (40 x 40 um MIM): holds M1's gate
at AC ground; |Z| < 28 ohm at 2.4 GHz,
small beside 1/gm1 (F: >= 2 pF).} -200 -10 0 0 0.2 0.2 {}
