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
MIM pins: top plate first (TopMetal1); the bottom plates (Metal5) sit on gp, gn, d and xa (docs/layout.md).} -560 -860 0 0 0.3 0.3 {}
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
T {Mp: the pair's one current (Mn sets it: 2.19 mA nominal,
Mn's note; of the 5.86 mA supply at tt, M1 and Mc take 3.20),
|Vgs| = vdd - xa = 0.600 V, 98 mV over Vdsat. gma = 27.4 mS
at 4 GHz (model bench's block fit). 112 fingers of 2 um,
minimum length (docs/failures.md, 2).} 80 -610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -360 0 0 {name=Mpc l=0.13u w=224u ng=112 m=1 model=sg13_lv_pmos spiceprefix=X}
T {Mpc: cascode, keeps xa off Mp's drain (F1: no Miller
on rfin). Same fingers as Mp; vbpc (0.247 V, replica in
lna_bias) splits |Vgs,p| between Mp and Mpc: 85 mV over
Vdsat at tt, -51 mV at ff_hot_hi, where xa is 0.81 V
(design review T6; docs/failures.md, 70).} 80 -440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -140 0 0 {name=Mnc l=0.13u w=90u ng=100 m=1 model=sg13_lv_nmos spiceprefix=X}
T {Mnc: cascode of Mn; vbnc (1.002 V, replica in lna_bias)
sets n1: 79 mV over Vdsat at tt, -17 mV at ss_cold where xa
is 0.39 V (T6). Same fingers as Mn.} 80 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 20 0 0 {name=Mn l=0.13u w=90u ng=100 m=1 model=sg13_lv_nmos spiceprefix=X}
T {Mn: 100 fingers x 21.9 uA nominal (its two-finger
replica in lna_bias); Vgs 0.662 V (vbn), 87 mV over Vdsat
at tt, -7 mV at ss_bcs_hot (design review T6).} 80 -30 0 0 0.2 0.2 {}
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
T {Cx 1.0 pF: ties xa to out above 1 GHz, blocks DC
(out != xa). Top plate on out. In series with xa's
drain capacitance it is most of out's ~0.35 pF, which
LL tunes (docs/failures.md, 69).} 480 -330 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 800 -400 0 0 {name=RL w=4e-6 l=1.8e-6 model=rppd body=vss spiceprefix=X b=0 m=1 value=133}
T {Figures at tt, core drawn and extracted: the ac
bench's op prints in the sign-off run (signoff run
signoff/cinlna.toml): out, xa, the bias lines, the currents
and the sense copies' Vds - Vdsat at every corner; gma, gmc
and RL from the same run's model bench (block fit at tt).} 860 -690 0 0 0.2 0.2 {}
T {RL 134 ohm (4 x 1.8 um; model bench): out 1.03 V at
tt with Mc's 1.14 mA; with LL (5 nH, off core) a low-Q
load tuned by out's ~0.35 pF: gain 16.7-18.3 dB over
2.4-5 GHz at tt (docs/failures.md, 69).} 840 -470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 -100 0 0 {name=Mc l=0.13u w=13u ng=26 m=1 model=sg13_lv_nmos spiceprefix=X}
T {Mc: 1.14 mA at tt = 26 fingers x 44 uA (its 0.5 um
replica in lna_bias); Vgs 0.794 V (vbc), 737 mV over
Vdsat. gmc 5.9 mS at 4 GHz: gmc A1 (A1 4.87) = 28.7 mS
against gma 27.4 mS, the ratio that cancels M1's noise
(suppression 11.8 dB at 4 GHz, 6.1 at 2.4 GHz; design
review T5; a larger Mc trades it for NF: docs/failures.md,
69).} 880 -190 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 520 -100 1 0 {name=Ccc model=cap_cmim w=14e-6 l=14e-6 m=1 spiceprefix=X}
C {sg13g2_pr/rppd.sym} 680 -70 2 0 {name=Rbc w=0.5e-6 l=20e-6 model=rppd body=vss spiceprefix=X b=0 m=1 value=10.4k}
T {Cc_c 0.29 pF: ~4x Mc's gate; top plate gc, bottom
plate on d (d costs 0.013 dB/fF, gc 0.025: docs/layout.md).
Rb_c ~ 10 kohm: Mc's bias feed.} 400 60 0 0 0.2 0.2 {}
