v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {lna_cg: common-gate input stage of cinlna-sg13 (architecture.md, Cells and ports).
M1's source is the pad node rfin (DC to vss through the off-core choke Ls), gate at vbcg
(AC ground through Cg), drain d into R1. Rin = 1/gm1' with R1 and ro1 sets the 50 ohm match.} -200 -420 0 0 0.3 0.3 {}
C {ipin.sym} -180 -300 0 0 {name=p1 lab=vbcg}
C {iopin.sym} -180 -260 0 0 {name=p2 lab=rfin}
C {opin.sym} -180 -220 0 0 {name=p3 lab=d}
C {iopin.sym} -180 -180 0 0 {name=p4 lab=vdd}
C {iopin.sym} -180 -140 0 0 {name=p5 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 0 0 0 {name=M1 l=0.13u w=64u ng=80 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 -30 0 1 {name=l1 lab=d}
C {lab_pin.sym} 80 0 0 0 {name=l2 lab=vbcg}
C {lab_pin.sym} 120 30 0 1 {name=l3 lab=rfin}
C {lab_pin.sym} 120 0 0 1 {name=l4 lab=vss}
T {M1: 2.1 mA at tt = 80 fingers x ~26 uA (the vbcg replica in lna_bias carries 25 uA,
one 0.8 um finger of the same shape).
gm1 ~ 18 mS + gmb; with R1 and ro1, Rin ~ 46 ohm (ac: rin_4g_ohm). W is kept to 64 um:
its Cgs (~0.15 pF) is part of the 0.8 pF budget at rfin (F1).} 160 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 0 0 0 {name=R1 w=4e-6 l=4.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 -30 0 1 {name=l5 lab=vdd}
C {lab_pin.sym} 400 30 0 1 {name=l6 lab=d}
T {R1 ~ 300 ohm (rppd 4 x 4.4 um): Rs/R1 noise term ~ 0.17, d ~ 0.6 V at tt,
>= 0.45 V at 1.08 V; 4 um wide for the 2 mA and low mismatch.
R1 C_d ~ 300 ohm x 60 fF keeps the node-d pole above 8 GHz.} 430 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 700 0 0 0 {name=Cg model=cap_cmim w=40e-6 l=40e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 700 -30 0 1 {name=l7 lab=vbcg}
C {lab_pin.sym} 700 30 0 1 {name=l8 lab=vss}
T {Cg = 2.4 pF (40 x 40 um MIM): holds M1's gate at AC ground;
|Z| < 28 ohm at 2.4 GHz, small beside 1/gm1 (F: >= 2 pF).} 730 -40 0 0 0.2 0.2 {}
