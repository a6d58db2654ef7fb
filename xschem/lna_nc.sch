v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
L 4 -640 -900 1320 -900 {}
L 4 1320 -900 1320 280 {}
L 4 1320 280 -640 280 {}
L 4 -640 280 -640 -900 {}
T {lna_nc: noise-cancelling stages of cinlna-sg13 (the architecture, Block diagram; Cells and ports).
Aux: cascoded current-reuse pair Mp-Mpc-Mnc-Mn, driven from rfin through Cc_p and Cc_n; its drains meet
at xa, AC-tied to out by Cx (xa has no other DC path, so Ip = In). Combiner: Mc (CS) driven from d through
Cc_c. Load: RL in series with the off-core LL (port lx) to vdd. Cancellation: gma*Rs = gmc*R1.
MIM pins: top plate first (TopMetal1); the bottom plates (Metal5) sit on gp, gn, gc and xa (docs/layout.md).} -560 -860 0 0 0.3 0.3 {}
N -60 -620 20 -620 {lab=vdd}
N 20 -620 60 -620 {lab=vdd}
N 20 -550 20 -620 {lab=vdd}
N 20 -520 60 -520 {lab=vdd}
N 60 -520 60 -620 {lab=vdd}
N 20 -360 60 -360 {lab=vdd}
N 60 -360 60 -520 {lab=vdd}
N 20 -490 20 -440 {lab=p1}
N 20 -440 20 -390 {lab=p1}
N 20 -330 20 -250 {lab=xa}
N 20 -250 20 -170 {lab=xa}
N 20 -110 20 -60 {lab=n1}
N 20 -60 20 -10 {lab=n1}
N 20 50 20 120 {lab=vss}
N 20 -140 60 -140 {lab=vss}
N 20 20 60 20 {lab=vss}
N 60 -140 60 20 {lab=vss}
N 60 20 60 120 {lab=vss}
N -60 120 20 120 {lab=vss}
N 20 120 60 120 {lab=vss}
N 60 120 800 120 {lab=vss}
N 800 120 840 120 {lab=vss}
N -560 -250 -460 -250 {lab=rfin}
N -460 -520 -460 -250 {lab=rfin}
N -460 -250 -460 20 {lab=rfin}
N -460 -520 -400 -520 {lab=rfin}
N -460 20 -400 20 {lab=rfin}
N -340 -520 -160 -520 {lab=gp}
N -160 -520 -20 -520 {lab=gp}
N -160 -520 -160 -490 {lab=gp}
N -160 -430 -160 -250 {lab=xa}
N -160 -250 20 -250 {lab=xa}
N -90 -360 -20 -360 {lab=vbpc}
N -90 -140 -20 -140 {lab=vbnc}
N -340 20 -240 20 {lab=gn}
N -240 20 -20 20 {lab=gn}
N -240 80 -240 140 {lab=vbn}
N 20 -250 600 -250 {lab=xa}
N 660 -250 800 -250 {lab=out}
N 800 -250 900 -250 {lab=out}
N 800 -370 800 -250 {lab=out}
N 800 -430 800 -500 {lab=lx}
N 800 -250 800 -130 {lab=out}
N 800 -70 800 120 {lab=vss}
N 800 -100 840 -100 {lab=vss}
N 840 -100 840 120 {lab=vss}
N 420 -100 490 -100 {lab=d}
N 550 -100 680 -100 {lab=gc}
N 680 -100 760 -100 {lab=gc}
N 680 -40 680 0 {lab=vbc}
C {iopin.sym} -560 -250 2 0 {name=p1 lab=rfin}
C {ipin.sym} 420 -100 0 0 {name=p2 lab=d}
C {opin.sym} 900 -250 0 0 {name=p3 lab=out}
C {iopin.sym} 800 -500 3 0 {name=p4 lab=lx}
C {ipin.sym} -240 140 3 0 {name=p5 lab=vbn}
C {ipin.sym} -90 -140 0 0 {name=p6 lab=vbnc}
C {ipin.sym} -90 -360 0 0 {name=p7 lab=vbpc}
C {ipin.sym} 680 0 3 0 {name=p8 lab=vbc}
C {iopin.sym} -60 -620 2 0 {name=p9 lab=vdd}
C {iopin.sym} -60 120 2 0 {name=p10 lab=vss}
C {lab_wire.sym} 20 -440 0 0 {name=l1 lab=p1}
C {lab_wire.sym} 300 -250 0 0 {name=l2 lab=xa}
C {lab_wire.sym} 20 -60 0 0 {name=l3 lab=n1}
C {lab_wire.sym} -250 -520 0 0 {name=l4 lab=gp}
C {lab_wire.sym} -290 20 0 0 {name=l5 lab=gn}
C {lab_wire.sym} 580 -100 0 0 {name=l6 lab=gc}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -520 0 0 {name=Mp l=0.13u w=224u ng=112 m=1 model=sg13_lv_pmos spiceprefix=X}
T {Mp: 2.08 mA at tt (the pair's one current; Mn sets it),
|Vgs| 0.591 V (vdd - xa), |Vds| 0.241 V against Vdsat 0.202 V,
gmp 20.2 mS: gma = gmn + gmp = 39.2 mS. 112 fingers of 2 um,
minimum length; sized up from 80 um when the aux pair dominated
NF (docs/failures.md, 2).} 80 -610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -360 0 0 {name=Mpc l=0.13u w=224u ng=112 m=1 model=sg13_lv_pmos spiceprefix=X}
T {Mpc: cascode, keeps xa off Mp's drain (F1: no Miller
on rfin). Same fingers as Mp; vbpc (0.342 V) holds p1 at
0.959 V, 0.241 V below vdd (replica in lna_bias), so Mp has
that and Mpc the rest of |Vgs,p| (|Vds| 0.351 V).} 80 -440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -140 0 0 {name=Mnc l=0.13u w=90u ng=100 m=1 model=sg13_lv_nmos spiceprefix=X}
T {Mnc: cascode of Mn; vbnc (0.880 V) holds n1 at 0.216 V
(replica in lna_bias); Vds 0.393 V. Same fingers as Mn.} 80 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 20 0 0 {name=Mn l=0.13u w=90u ng=100 m=1 model=sg13_lv_nmos spiceprefix=X}
T {Mn: 2.08 mA = 100 fingers x 20.8 uA (set by its 0.9 um
replica in lna_bias); Vgs 0.655 V (vbn), Vds 0.216 V (n1)
against Vdsat 0.211 V (design review T6); gmn 19.0 mS.} 80 -30 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -370 -520 3 0 {name=Ccp model=cap_cmim w=39e-6 l=39e-6 m=1 spiceprefix=X}
T {Cc_p 2.3 pF: ~5x Mp's gate (~0.45 pF).} -440 -600 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -160 -460 2 0 {name=Rf w=0.5e-6 l=40e-6 model=rppd body=vss spiceprefix=X b=0 m=1 value=20.7k}
T {Rf ~ 20 kohm (>= 20 kohm): Mp
diode-connected at DC, xa = vdd - |Vgs,p|;
its noise current is 1/400 of Rs's.} -440 -380 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -370 20 3 0 {name=Ccn model=cap_cmim w=26e-6 l=26e-6 m=1 spiceprefix=X}
T {Cc_n 1.0 pF: ~5x Mn's gate
(~0.2 pF), divider k ~ 0.85.} -440 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -240 50 2 0 {name=Rbn w=0.5e-6 l=20e-6 model=rppd body=vss spiceprefix=X b=0 m=1 value=10.4k}
T {Rb_n ~ 10 kohm: bias feed,
>> 1/(w Cc_n) at 2.4 GHz.} -210 50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 630 -250 1 0 {name=Cx model=cap_cmim w=26e-6 l=26e-6 m=1 spiceprefix=X}
T {Cx 1.0 pF: ties xa to out above 1 GHz,
blocks DC (out != xa). Top plate on out.} 480 -330 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 800 -400 0 0 {name=RL w=4e-6 l=4.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1 value=303}
T {Figures at tt: the operating point of the ac bench (signoff sim ac,
tt, core extracted, at commit 9c2e592): out, xa, the bias lines and
Mc's current from its run.log; n1, p1, the pair's current and each
device's Vgs, Vds, Vdsat and gm (fingers summed) from the same
deck's .op.} 860 -690 0 0 0.2 0.2 {}
T {RL 303 ohm (4 x 4.4 um): out 0.623 V at tt with
Mc's 1.84 mA through RL and LL's 11 ohm; sets the
gain (15.2-19.8 dB over 2.4-5 GHz at tt) with
LL (3 nH, off core) peaking C_out.} 840 -470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 -100 0 0 {name=Mc l=0.13u w=24u ng=48 m=1 model=sg13_lv_nmos spiceprefix=X}
T {Mc: 1.84 mA = 48 fingers x 38 uA (set by its
0.5 um replica in lna_bias, raised 50 % for NF at
ss_bcs_hot: docs/failures.md, 39); Vgs 0.794 V
(vbc), Vds 0.623 V (out) against Vdsat 0.289 V.
gmc 10.7 mS: gmc R1 = 3.2 against gma Rs = 2.0
(DC gm; at 4 GHz Cc_n, Cc_p and A1's lag move
both: design review T5).} 880 -190 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 520 -100 3 0 {name=Ccc model=cap_cmim w=14e-6 l=14e-6 m=1 spiceprefix=X}
C {sg13g2_pr/rppd.sym} 680 -70 2 0 {name=Rbc w=0.5e-6 l=20e-6 model=rppd body=vss spiceprefix=X b=0 m=1 value=10.4k}
T {Cc_c 0.29 pF: ~4x Mc's gate (70 fF); small,
as it loads node d. Rb_c ~ 10 kohm: Mc's bias feed.} 400 60 0 0 0.2 0.2 {}
