v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {lna_bias: replica bias of cinlna-sg13 (the architecture, Cells and ports; Power-down and low-power mode; F12).
iref (50 uA from the bench) sets 25 uA in each replica branch (P2 and P4 scale theirs by finger count); each replica is one finger of the
device it biases, so currents track iref and the finger ratio. vbd = 0 and its branch off when den = det_en and not pd is 0.
pd = 1: iref's branch and the NMOS mirror open, the PMOS mirror's gate at vdd, every line at the level that cuts its devices off.
lp = 1: M1, the aux pair and Mc at half current (P1b, P4b off; the aux replica doubled), their densities halved alike.
No branch biases itself: every current is a mirror of iref, so none has a zero-current state to start from.} -320 -900 0 0 0.3 0.3 {}
C {ipin.sym} 500 -360 1 0 {name=p1 lab=iref}
C {opin.sym} 1880 -380 0 0 {name=p2 lab=vbcg}
C {opin.sym} 3200 -380 0 0 {name=p3 lab=vbn}
C {opin.sym} 2560 -380 0 0 {name=p4 lab=vbnc}
C {opin.sym} 220 -140 0 0 {name=p5 lab=vbpc}
C {opin.sym} 3720 -380 0 0 {name=p6 lab=vbc}
C {opin.sym} 4860 -120 0 0 {name=p7 lab=vbd}
C {ipin.sym} 3740 -410 0 0 {name=p8 lab=det_en}
C {iopin.sym} -200 -700 2 0 {name=p9 lab=vdd}
C {iopin.sym} -320 200 2 0 {name=p10 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 40 0 0 {name=Mref l=0.5u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
T {Mref: iref diode, 4 x 2 um fingers, L 0.5 um:
the mirrors use long L so their currents hold
against Vds at 1.08 V (first cut at L 0.13 lost
20 % at ss_hot).} 600 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 40 0 0 {name=Ms1 l=0.5u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {Ms1: 25 uA into the PMOS mirror diode.} 1000 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 -560 0 0 {name=Mpm l=0.5u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
T {Mpm: PMOS mirror diode, 25 uA, L 0.5 um;
P1-P5 copy it, 2 um fingers at L 0.5 um.} 1000 -490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1520 -560 0 0 {name=P1a l=0.5u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {P1a, P1b: 12.5 uA each into the
M1 replica; P1b's gate at vdd in lp.} 1150 -500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1520 -260 0 0 {name=Mr1 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {Mr1: one 0.8 um finger of M1 (80 fingers):
M1 = 80 x 25 uA = 2.0 mA.} 1560 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1540 40 0 0 {name=Rr1 w=0.5e-6 l=1.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1 value=953}
T {Rr1 ~ 0.95 kohm, about 80 x R_Ls (11 ohm):
the replica sees about the 22 mV that
the choke lifts rfin by (F12).} 1700 10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2640 -560 0 0 {name=P2 l=0.5u w=14u ng=7 m=1 model=sg13_lv_pmos spiceprefix=X}
T {P2: 7 fingers, 43.75 uA into the two-finger
Mn replica (21.9 uA a finger): the aux pair at
100 x 21.9 uA, 2.19 mA nominal (7/6 of the
earlier 3 fingers: aux gm for the cancellation
at the smaller Mc; docs/failures.md, 69).} 2680 -500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2640 -260 0 0 {name=Mncr l=0.13u w=1.8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {Mncr: two Mnc fingers (P2's 43.75 uA);
holds nr at n1.} 2680 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2680 40 0 1 {name=Mnr l=0.13u w=1.8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {Mnr: two 0.9 um fingers of Mn (100):
Mn = 50 x its current, same Vds as Mn.} 2720 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2080 -560 0 0 {name=P3 l=0.5u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
T {P3: 25 uA for vbnc.} 2120 -490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 -260 0 0 {name=Mnc2 l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {Mnc2: Vgs of one Mnc finger
at its current.} 2120 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2100 40 0 0 {name=Rn w=0.5e-6 l=25e-6 model=rppd body=vss spiceprefix=X b=0 m=1 value=12.9k}
T {Rn ~ 13 kohm: vbnc 1.00 V at tt, n1 as
high as Mnc's margin allows: Mn 87, Mnc 79 mV
over Vdsat at tt (ac bench, sign-off run).} 2250 10 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 20 -560 0 0 {name=Rp w=0.5e-6 l=18.8e-6 model=rppd body=vss spiceprefix=X b=0 m=1 value=9.7k}
T {Rp2 + Rp ~ 14 kohm (9 + 18.8 um): vbpc 0.25 V
at tt; Mp 98, Mpc 85 mV over Vdsat at tt (Mp and
Mpc share |Vgs,p|, docs/review.md, P1; the split
across corners: docs/failures.md, 69). Msp (8 um,
~0.3 kohm) shorts Rp2 in lp: vbpc 0.34 V, Mp 99,
Mpc 87 mV at half current (failures, 77).} 200 -600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -260 0 0 {name=Mpc2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {Mpc2: one 2 um finger of Mpc
(112 fingers in lna_nc).} 200 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 40 40 0 1 {name=Ms2 l=0.5u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {Ms2: 25 uA sink for vbpc.} 80 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3280 -560 0 0 {name=P4a l=0.5u w=6u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
T {P4a, P4b: 3 fingers each, 37.5 uA in all
into the Mc replica (P4b's gate at vdd in lp):
Mc at 26 fingers, 1.14 mA at tt (the ratio
gmc R1 = gma Rs that cancels M1's noise;
docs/failures.md, 69).} 3320 -500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3280 -260 0 0 {name=Mcr l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {Mcr: one 0.5 um finger of Mc (26):
Mc = 26 x its current.} 3320 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3920 -560 0 0 {name=Minvp l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {Minvp, Minvn: den_b = not det_en;
small, static.} 3960 -500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3920 -260 0 0 {name=Minvn l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 4400 -560 0 0 {name=P5 l=0.5u w=16u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
T {P5: 50 uA for the detector
bias (test mode only).} 4440 -500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4400 -260 0 0 {name=Psw l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {Psw: opens the vbd branch
when det_en = 0.} 4440 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4400 40 0 0 {name=Mdr l=0.5u w=32u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
T {Mdr: replica of lna_det's Md (2 um x 0.5 um fingers),
16 fingers at 48 uA = 0.75 uA per square, Md's density:
vbd ~ 0.33 V at tt. 1/gm ~ 1 kohm: lna_det needs vbd
from <= 1 kohm with ~2 pF, or level steps kick vbd
through Mt and move din.} 4540 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4160 40 0 0 {name=Mpd l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {Mpd: holds vbd at 0 when
det_en = 0 (detectors
draw nothing).} 4000 90 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3000 -350 0 0 {name=Cdn model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3000 -300 0 1 {name=l1 lab=vss}
N 3000 -320 3000 -300 {lab=vss}
T {Cdn, Cdc 0.15 pF (10 x 10 um): vbn and vbc reach
their gates through Rb_n, Rb_c (~10 kohm) in lna_nc;
grounding either outright moves the 4 GHz gain
by under 0.01 dB: more C buys nothing.} 2300 -800 0 0 0.2 0.2 {}
T {Cdnc 1.95 pF (36 x 36 um, 1296 um2): Mnc's Cgs (from n1) and
Cgd (from xa) drive vbnc, whose replica is 11.6 kohm. At 0.15 pF
(440 ohm at 2.4 GHz) vbnc followed n1 at 81 % and Mnc barely
cascoded; 34 ohm holds it to 22 % of n1: +0.3 dB at 4 GHz.} 2120 -470 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2280 -350 0 0 {name=Cdnc model=cap_cmim w=36e-6 l=36e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2280 -300 0 1 {name=l2 lab=vss}
N 2280 -320 2280 -300 {lab=vss}
T {Cdpc 4.06 pF (52 x 52 um, 2704 um2), to vdd:
Mpc (112 x 2 um) couples p1 and xa onto vbpc,
whose replica is 12.5 kohm; at 0.15 pF it
followed p1 at 91 %. 16 ohm at 2.4 GHz holds
it to 17 % of p1: +0.5 dB at 4 GHz.} 200 -480 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -120 -400 2 0 {name=Cdpc model=cap_cmim w=52e-6 l=52e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 3460 -350 0 0 {name=Cdc model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3460 -300 0 1 {name=l3 lab=vss}
N 3460 -320 3460 -300 {lab=vss}
C {sg13g2_pr/cap_cmim.sym} 4580 -90 0 0 {name=Cdd model=cap_cmim w=36e-6 l=36e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 4580 -40 0 1 {name=l4 lab=vss}
N 4580 -60 4580 -40 {lab=vss}
T {Cdd 2 pF: holds vbd through
level steps (lna_det).} 4600 -250 0 0 0.2 0.2 {}
T {Wire loads Cw1-Cw15, estimated (docs/layout.md, "Wire loads of the schematic cells and the top level"): 0.1 fF per um of route, lengths in a cell of about
140 x 100 um (six replica branches side by side under one PMOS mirror row, Cdd and the small MIMs beside them, Cdcg, Cdnc and Cdpc in a row south of them):
iref and vpm run along the rows; each output from its replica to the cell edge, vbcg, vbnc and vbpc by way of their large MIMs. Each Cw sits at the net it loads, with its route length beside it. They stay until lna_bias is drawn.} -320 260 0 0 0.2 0.2 {}
C {capa.sym} 420 -170 0 0 {name=Cw1 m=1 value=6f footprint=1206 device="wire load"}
C {lab_pin.sym} 420 -140 0 0 {name=l5 lab=vss}
T {60 um} 435 -150 0 0 0.2 0.2 {}
C {capa.sym} 1080 -170 0 0 {name=Cw2 m=1 value=9f footprint=1206 device="wire load"}
C {lab_pin.sym} 1080 -140 0 0 {name=l6 lab=vss}
T {90 um} 1095 -150 0 0 0.2 0.2 {}
C {capa.sym} 1680 -350 0 0 {name=Cw3 m=1 value=6f footprint=1206 device="wire load"}
C {lab_pin.sym} 1680 -320 0 0 {name=l7 lab=vss}
T {Cdcg 1.95 pF (36 x 36 um, 1296 um2): M1's Cgs puts rfin on vbcg.
Cg (2.4 pF, in lna_cg) holds the line at 25 ohm at 2.4 GHz, Mr1 (5 kohm)
not at all; with Cdcg 14 ohm: vbcg 4 % of rfin, not 7 %; +0.1 dB at 4 GHz.} 1560 -470 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1780 -350 0 0 {name=Cdcg model=cap_cmim w=36e-6 l=36e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1780 -300 0 1 {name=l30 lab=vss}
N 1780 -320 1780 -300 {lab=vss}
T {60 um} 1695 -330 0 0 0.2 0.2 {}
C {capa.sym} 1460 -70 0 0 {name=Cw4 m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} 1460 -40 0 0 {name=l8 lab=vss}
T {10 um} 1475 -50 0 0 0.2 0.2 {}
C {capa.sym} 3100 -350 0 0 {name=Cw5 m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 3100 -320 0 0 {name=l9 lab=vss}
T {20 um} 3115 -330 0 0 0.2 0.2 {}
C {capa.sym} 2580 -90 0 0 {name=Cw6 m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} 2580 -60 0 0 {name=l10 lab=vss}
T {10 um} 2595 -70 0 0 0.2 0.2 {}
C {capa.sym} 2380 -350 0 0 {name=Cw7 m=1 value=6f footprint=1206 device="wire load"}
C {lab_pin.sym} 2380 -320 0 0 {name=l11 lab=vss}
T {60 um} 2395 -330 0 0 0.2 0.2 {}
C {capa.sym} 2020 -70 0 0 {name=Cw8 m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} 2020 -40 0 0 {name=l12 lab=vss}
T {10 um} 2035 -50 0 0 0.2 0.2 {}
C {capa.sym} -240 -110 0 0 {name=Cw9 m=1 value=6f footprint=1206 device="wire load"}
T {60 um} -225 -90 0 0 0.2 0.2 {}
C {capa.sym} 100 -420 0 0 {name=Cw10 m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} 100 -390 0 0 {name=l13 lab=vss}
T {10 um} 115 -400 0 0 0.2 0.2 {}
C {capa.sym} 3560 -350 0 0 {name=Cw11 m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 3560 -320 0 0 {name=l14 lab=vss}
T {20 um} 3575 -330 0 0 0.2 0.2 {}
C {capa.sym} 3800 -380 0 0 {name=Cw12 m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} 3800 -350 0 0 {name=l15 lab=vss}
T {10 um} 3815 -360 0 0 0.2 0.2 {}
C {capa.sym} 4060 -380 0 0 {name=Cw13 m=1 value=3f footprint=1206 device="wire load"}
C {lab_pin.sym} 4060 -350 0 0 {name=l16 lab=vss}
T {30 um} 4075 -360 0 0 0.2 0.2 {}
C {capa.sym} 4340 -390 0 0 {name=Cw14 m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} 4340 -340 0 1 {name=l17 lab=vss}
N 4340 -360 4340 -340 {lab=vss}
T {10 um} 4355 -370 0 0 0.2 0.2 {}
C {capa.sym} 4680 -90 0 0 {name=Cw15 m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 4680 -60 0 0 {name=l18 lab=vss}
T {20 um} 4695 -70 0 0 0.2 0.2 {}
C {lab_pin.sym} 1640 -260 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 2200 -260 0 1 {name=l20 lab=vss}
C {lab_pin.sym} 2760 -260 0 1 {name=l21 lab=vss}
C {lab_pin.sym} 4520 -260 0 1 {name=l22 lab=vdd}
C {lab_wire.sym} 1200 -640 0 0 {name=l23 lab=vpm}
C {lab_wire.sym} 20 -380 0 0 {name=l24 lab=sp}
C {lab_wire.sym} 1540 -100 0 0 {name=l25 lab=sr1}
C {lab_wire.sym} 2100 -100 0 0 {name=l26 lab=sn}
C {lab_wire.sym} 2660 -100 0 0 {name=l27 lab=nr}
C {lab_wire.sym} 4200 -410 0 0 {name=l28 lab=den_b}
C {lab_wire.sym} 4420 -460 0 0 {name=l29 lab=p5}
N -200 -700 -120 -700 {lab=vdd}
N -120 -700 -80 -700 {lab=vdd}
N -80 -700 20 -700 {lab=vdd}
N 20 -700 180 -700 {lab=vdd}
N 180 -700 860 -700 {lab=vdd}
N 860 -700 980 -700 {lab=vdd}
N 980 -700 1420 -700 {lab=vdd}
N 1420 -700 1540 -700 {lab=vdd}
N 1540 -700 2100 -700 {lab=vdd}
N 2100 -700 2660 -700 {lab=vdd}
N 2660 -700 3180 -700 {lab=vdd}
N 3180 -700 3300 -700 {lab=vdd}
N 3300 -700 3940 -700 {lab=vdd}
N 3940 -700 4040 -700 {lab=vdd}
N 4040 -700 4420 -700 {lab=vdd}
N -320 200 -240 200 {lab=vss}
N -240 200 20 200 {lab=vss}
N 20 200 500 200 {lab=vss}
N 500 200 980 200 {lab=vss}
N 980 200 1540 200 {lab=vss}
N 1540 200 2100 200 {lab=vss}
N 2100 200 2660 200 {lab=vss}
N 2660 200 3060 200 {lab=vss}
N 3060 200 3300 200 {lab=vss}
N 3300 200 3940 200 {lab=vss}
N 3940 200 4180 200 {lab=vss}
N 4180 200 4420 200 {lab=vss}
N 940 -640 1500 -640 {lab=vpm}
N 1500 -640 2060 -640 {lab=vpm}
N 2060 -640 2620 -640 {lab=vpm}
N 2620 -640 3260 -640 {lab=vpm}
N 3260 -640 4380 -640 {lab=vpm}
N 20 -530 20 -450 {lab=sp}
N 20 -450 20 -290 {lab=sp}
N 20 -450 100 -450 {lab=sp}
N -20 -260 -20 -230 {lab=vbpc}
N -20 -230 20 -230 {lab=vbpc}
N 20 -260 180 -260 {lab=vdd}
N 180 -260 180 -700 {lab=vdd}
N 20 -230 20 -140 {lab=vbpc}
N 20 -140 20 10 {lab=vbpc}
N 20 -140 180 -140 {lab=vbpc}
N 180 -140 220 -140 {lab=vbpc}
N -120 -140 20 -140 {lab=vbpc}
N -240 -140 -120 -140 {lab=vbpc}
N -120 -430 -120 -700 {lab=vdd}
N -120 -370 -120 -140 {lab=vbpc}
N -240 -80 -240 200 {lab=vss}
N 60 40 440 40 {lab=iref}
N 440 40 460 40 {lab=iref}
N 440 40 440 -20 {lab=iref}
N 440 -20 500 -20 {lab=iref}
N 500 10 500 -20 {lab=iref}
N 500 -20 500 -100 {lab=iref}
N 500 -100 500 -200 {lab=iref}
N 500 -200 500 -360 {lab=iref}
N 420 -200 500 -200 {lab=iref}
N 500 -100 900 -100 {lab=iref}
N 900 -100 900 40 {lab=iref}
N 900 40 940 40 {lab=iref}
N 980 -560 980 -590 {lab=vdd}
N 980 -590 980 -700 {lab=vdd}
N 940 -560 940 -640 {lab=vpm}
N 940 -560 940 -500 {lab=vpm}
N 940 -500 980 -500 {lab=vpm}
N 980 -530 980 -500 {lab=vpm}
N 980 -500 980 -200 {lab=vpm}
N 980 -200 980 10 {lab=vpm}
N 980 -200 1080 -200 {lab=vpm}
N 1540 -560 1540 -590 {lab=vdd}
N 1540 -590 1540 -700 {lab=vdd}
N 1500 -560 1500 -640 {lab=vpm}
N 1540 -530 1540 -420 {lab=vbcg}
N 1540 -420 1540 -380 {lab=vbcg}
N 1540 -380 1540 -310 {lab=vbcg}
N 1540 -310 1540 -290 {lab=vbcg}
N 1500 -260 1480 -260 {lab=vbcg}
N 1480 -260 1480 -310 {lab=vbcg}
N 1480 -310 1540 -310 {lab=vbcg}
N 1540 -380 1680 -380 {lab=vbcg}
N 1680 -380 1780 -380 {lab=vbcg}
N 1780 -380 1880 -380 {lab=vbcg}
N 1540 -260 1640 -260 {lab=vss}
N 1540 -230 1540 -100 {lab=sr1}
N 1540 -100 1540 10 {lab=sr1}
N 1460 -100 1540 -100 {lab=sr1}
N 1540 70 1540 200 {lab=vss}
N 2100 -560 2100 -590 {lab=vdd}
N 2100 -590 2100 -700 {lab=vdd}
N 2060 -560 2060 -640 {lab=vpm}
N 2100 -530 2100 -380 {lab=vbnc}
N 2100 -380 2100 -310 {lab=vbnc}
N 2100 -310 2100 -290 {lab=vbnc}
N 2060 -260 2040 -260 {lab=vbnc}
N 2040 -260 2040 -310 {lab=vbnc}
N 2040 -310 2100 -310 {lab=vbnc}
N 2100 -260 2200 -260 {lab=vss}
N 2100 -230 2100 -100 {lab=sn}
N 2100 -100 2100 10 {lab=sn}
N 2020 -100 2100 -100 {lab=sn}
N 2100 70 2100 200 {lab=vss}
N 2100 -380 2280 -380 {lab=vbnc}
N 2280 -380 2380 -380 {lab=vbnc}
N 2380 -380 2440 -380 {lab=vbnc}
N 2440 -380 2480 -380 {lab=vbnc}
N 2480 -380 2560 -380 {lab=vbnc}
N 2480 -380 2480 -260 {lab=vbnc}
N 2480 -260 2620 -260 {lab=vbnc}
N 2660 -560 2660 -590 {lab=vdd}
N 2660 -590 2660 -700 {lab=vdd}
N 2620 -560 2620 -640 {lab=vpm}
N 2660 -530 2660 -380 {lab=vbn}
N 2660 -380 2660 -290 {lab=vbn}
N 2660 -260 2760 -260 {lab=vss}
N 2660 -230 2660 -120 {lab=nr}
N 2660 -120 2660 10 {lab=nr}
N 2580 -120 2660 -120 {lab=nr}
N 2660 40 2660 70 {lab=vss}
N 2660 70 2660 200 {lab=vss}
N 2660 -380 2840 -380 {lab=vbn}
N 2840 -380 2900 -380 {lab=vbn}
N 2900 -380 3000 -380 {lab=vbn}
N 3000 -380 3100 -380 {lab=vbn}
N 3100 -380 3200 -380 {lab=vbn}
N 2900 -380 2900 -250 {lab=vbn}
N 2900 -250 2900 -80 {lab=vbn}
N 2900 -80 2900 40 {lab=vbn}
N 2700 40 2900 40 {lab=vbn}
N 3300 -560 3300 -590 {lab=vdd}
N 3300 -590 3300 -700 {lab=vdd}
N 3260 -560 3260 -640 {lab=vpm}
N 3300 -530 3300 -420 {lab=vbc}
N 3300 -420 3300 -380 {lab=vbc}
N 3300 -380 3300 -310 {lab=vbc}
N 3300 -310 3300 -290 {lab=vbc}
N 3260 -260 3240 -260 {lab=vbc}
N 3240 -260 3240 -310 {lab=vbc}
N 3240 -310 3300 -310 {lab=vbc}
N 3300 -260 3300 -230 {lab=vss}
N 3300 -230 3300 200 {lab=vss}
N 3300 -380 3460 -380 {lab=vbc}
N 3460 -380 3560 -380 {lab=vbc}
N 3560 -380 3660 -380 {lab=vbc}
N 3660 -380 3720 -380 {lab=vbc}
N 3940 -560 3940 -590 {lab=vdd}
N 3940 -590 3940 -700 {lab=vdd}
N 3740 -410 3800 -410 {lab=det_en}
N 3800 -410 3900 -410 {lab=det_en}
N 3900 -560 3900 -410 {lab=det_en}
N 3900 -410 3900 -260 {lab=det_en}
N 3940 -530 3940 -410 {lab=den_b}
N 3940 -410 3940 -290 {lab=den_b}
N 3940 -410 4040 -410 {lab=den_b}
N 4040 -410 4060 -410 {lab=den_b}
N 4060 -410 4300 -410 {lab=den_b}
N 4300 -410 4300 -260 {lab=den_b}
N 4300 -260 4380 -260 {lab=den_b}
N 4300 -260 4300 -120 {lab=den_b}
N 4300 -120 4120 -120 {lab=den_b}
N 4120 -120 4120 40 {lab=den_b}
N 4120 40 4140 40 {lab=den_b}
N 4420 -560 4420 -590 {lab=vdd}
N 4420 -590 4420 -700 {lab=vdd}
N 4380 -560 4380 -640 {lab=vpm}
N 4420 -530 4420 -420 {lab=p5}
N 4420 -420 4420 -290 {lab=p5}
N 4340 -420 4420 -420 {lab=p5}
N 4420 -260 4520 -260 {lab=vdd}
N 4420 -230 4420 -120 {lab=vbd}
N 4420 -120 4420 -40 {lab=vbd}
N 4420 -40 4420 -10 {lab=vbd}
N 4420 -10 4420 10 {lab=vbd}
N 4180 10 4180 -40 {lab=vbd}
N 4180 -40 4420 -40 {lab=vbd}
N 4380 40 4360 40 {lab=vbd}
N 4360 40 4360 -10 {lab=vbd}
N 4360 -10 4420 -10 {lab=vbd}
N 4420 40 4420 70 {lab=vss}
N 4420 70 4420 200 {lab=vss}
N 4180 40 4180 70 {lab=vss}
N 4180 70 4180 200 {lab=vss}
N 4420 -120 4580 -120 {lab=vbd}
N 4580 -120 4680 -120 {lab=vbd}
N 4680 -120 4860 -120 {lab=vbd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -560 0 0 {name=P1b l=0.5u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1420 -560 1420 -590 {lab=vdd}
N 1420 -590 1420 -700 {lab=vdd}
N 1380 -560 1340 -560 {lab=g1}
C {lab_pin.sym} 1340 -560 0 0 {name=lp1 lab=g1}
N 1420 -530 1420 -420 {lab=}
N 1420 -420 1540 -420 {lab=}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 -880 0 0 {name=Mt1_n l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 -880 0 1 {name=Mt1_p l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1460 -880 0 0 {name=Mt1_u l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1120 -880 1160 -880 {lab=vss}
C {lab_pin.sym} 1160 -880 0 1 {name=lp2 lab=vss}
N 1280 -880 1240 -880 {lab=vdd}
C {lab_pin.sym} 1240 -880 0 0 {name=lp3 lab=vdd}
N 1120 -910 1200 -910 {lab=vpm}
N 1200 -910 1280 -910 {lab=vpm}
N 1200 -910 1200 -940 {lab=vpm}
C {lab_pin.sym} 1200 -940 0 1 {name=lp4 lab=vpm}
N 1120 -850 1200 -850 {lab=g1}
N 1200 -850 1280 -850 {lab=g1}
N 1280 -850 1480 -850 {lab=g1}
N 1200 -850 1200 -820 {lab=g1}
C {lab_pin.sym} 1200 -820 0 1 {name=lp5 lab=g1}
C {lab_pin.sym} 1080 -880 0 0 {name=lp6 lab=lpb}
C {lab_pin.sym} 1320 -880 0 1 {name=lp7 lab=lp}
N 1480 -880 1480 -910 {lab=}
C {lab_pin.sym} 1480 -910 0 1 {name=lp8 lab=vdd}
C {lab_pin.sym} 1440 -880 0 0 {name=lp9 lab=lpb}
C {sg13g2_pr/sg13_lv_nmos.sym} 3040 -200 0 0 {name=Mncr2 l=0.13u w=1.8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3040 -80 0 0 {name=Mnr2 l=0.13u w=1.8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3040 40 0 0 {name=Msw2 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
N 3060 -230 3060 -250 {lab=}
N 3060 -250 2900 -250 {lab=}
C {lab_pin.sym} 3020 -200 0 0 {name=lp10 lab=vbnc}
N 3060 -170 3060 -110 {lab=}
N 3020 -80 2900 -80 {lab=}
N 3060 -50 3060 10 {lab=}
C {lab_pin.sym} 3020 40 0 0 {name=lp11 lab=lp}
N 3060 40 3060 70 {lab=}
N 3060 70 3060 200 {lab=}
N 3060 -200 3100 -200 {lab=}
C {lab_pin.sym} 3100 -200 0 1 {name=lp12 lab=vss}
N 3060 -80 3100 -80 {lab=}
C {lab_pin.sym} 3100 -80 0 1 {name=lp13 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3160 -560 0 0 {name=P4b l=0.5u w=6u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
N 3180 -560 3180 -590 {lab=vdd}
N 3180 -590 3180 -700 {lab=vdd}
N 3140 -560 3100 -560 {lab=g4}
C {lab_pin.sym} 3100 -560 0 0 {name=lp14 lab=g4}
N 3180 -530 3180 -420 {lab=}
N 3180 -420 3300 -420 {lab=}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 -880 0 0 {name=Mt4_n l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 -880 0 1 {name=Mt4_p l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2060 -880 0 0 {name=Mt4_u l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1720 -880 1760 -880 {lab=vss}
C {lab_pin.sym} 1760 -880 0 1 {name=lp15 lab=vss}
N 1880 -880 1840 -880 {lab=vdd}
C {lab_pin.sym} 1840 -880 0 0 {name=lp16 lab=vdd}
N 1720 -910 1800 -910 {lab=vpm}
N 1800 -910 1880 -910 {lab=vpm}
N 1800 -910 1800 -940 {lab=vpm}
C {lab_pin.sym} 1800 -940 0 1 {name=lp17 lab=vpm}
N 1720 -850 1800 -850 {lab=g4}
N 1800 -850 1880 -850 {lab=g4}
N 1880 -850 2080 -850 {lab=g4}
N 1800 -850 1800 -820 {lab=g4}
C {lab_pin.sym} 1800 -820 0 1 {name=lp18 lab=g4}
C {lab_pin.sym} 1680 -880 0 0 {name=lp19 lab=lpb}
C {lab_pin.sym} 1920 -880 0 1 {name=lp20 lab=lp}
N 2080 -880 2080 -910 {lab=}
C {lab_pin.sym} 2080 -910 0 1 {name=lp21 lab=vdd}
C {lab_pin.sym} 2040 -880 0 0 {name=lp22 lab=lpb}
N 500 70 500 100 {lab=}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 130 0 0 {name=Msr l=0.13u w=8u ng=2 m=4 model=sg13_lv_nmos spiceprefix=X}
N 500 130 500 160 {lab=}
N 500 160 500 200 {lab=}
N 500 40 540 40 {lab=vss}
C {lab_pin.sym} 540 40 0 1 {name=lp23 lab=vss}
C {lab_pin.sym} 460 130 0 0 {name=lp24 lab=pdb}
N 980 70 980 100 {lab=}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 130 0 0 {name=Ms1s l=0.13u w=8u ng=2 m=2 model=sg13_lv_nmos spiceprefix=X}
N 980 130 980 160 {lab=}
N 980 160 980 200 {lab=}
N 980 40 1020 40 {lab=vss}
C {lab_pin.sym} 1020 40 0 1 {name=lp25 lab=vss}
C {lab_pin.sym} 940 130 0 0 {name=lp26 lab=pdb}
N 20 70 20 100 {lab=}
C {sg13g2_pr/sg13_lv_nmos.sym} 40 130 0 1 {name=Ms2s l=0.13u w=8u ng=2 m=2 model=sg13_lv_nmos spiceprefix=X}
N 20 130 20 160 {lab=}
N 20 160 20 200 {lab=}
N 20 40 -20 40 {lab=vss}
C {lab_pin.sym} -20 40 0 0 {name=lp27 lab=vss}
C {lab_pin.sym} 60 130 0 1 {name=lp28 lab=pdb}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 -670 0 0 {name=Mpu l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 860 -670 860 -700 {lab=}
N 860 -640 940 -640 {lab=vpm}
C {lab_pin.sym} 820 -670 0 0 {name=lp29 lab=pdb}
C {sg13g2_pr/sg13_lv_nmos.sym} 1860 -300 0 0 {name=Moff1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1880 -380 1880 -330 {lab=}
N 1880 -300 1880 -270 {lab=}
C {lab_pin.sym} 1880 -270 0 1 {name=lp30 lab=vss}
C {lab_pin.sym} 1840 -300 0 0 {name=lp31 lab=pd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2420 -300 0 0 {name=Moff2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2440 -380 2440 -330 {lab=}
N 2440 -300 2440 -270 {lab=}
C {lab_pin.sym} 2440 -270 0 1 {name=lp32 lab=vss}
C {lab_pin.sym} 2400 -300 0 0 {name=lp33 lab=pd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2820 -300 0 0 {name=Moff3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2840 -380 2840 -330 {lab=}
N 2840 -300 2840 -270 {lab=}
C {lab_pin.sym} 2840 -270 0 1 {name=lp34 lab=vss}
C {lab_pin.sym} 2800 -300 0 0 {name=lp35 lab=vbnlow}
C {sg13g2_pr/sg13_lv_nmos.sym} 3640 -300 0 0 {name=Moff4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 3660 -380 3660 -330 {lab=}
N 3660 -300 3660 -270 {lab=}
C {lab_pin.sym} 3660 -270 0 1 {name=lp36 lab=vss}
C {lab_pin.sym} 3620 -300 0 0 {name=lp37 lab=pd}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 -200 0 0 {name=Moff5 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 180 -230 180 -260 {lab=}
N 180 -170 180 -140 {lab=}
N 180 -200 180 -230 {lab=}
C {lab_pin.sym} 140 -200 0 0 {name=lp38 lab=pdb}
C {sg13g2_pr/sg13_lv_pmos.sym} 4020 -560 0 0 {name=Mna_p l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 4040 -560 4040 -590 {lab=}
N 4040 -590 4040 -700 {lab=}
N 4040 -530 4040 -410 {lab=}
C {lab_pin.sym} 4000 -560 0 0 {name=lp39 lab=pdb}
N 3940 -260 3980 -260 {lab=}
C {lab_pin.sym} 3980 -260 0 1 {name=lp40 lab=vss}
N 3940 -230 3940 -200 {lab=}
C {sg13g2_pr/sg13_lv_nmos.sym} 3920 -170 0 0 {name=Mna_n l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 3940 -170 3940 -140 {lab=}
N 3940 -140 3940 200 {lab=}
C {lab_pin.sym} 3900 -170 0 0 {name=lp41 lab=pdb}
C {sg13g2_pr/sg13_lv_pmos.sym} 4900 -560 0 0 {name=Mde_p l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 4900 -460 0 0 {name=Mde_n l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
N 4920 -560 4920 -590 {lab=}
N 4920 -590 4920 -700 {lab=}
N 4420 -700 4920 -700 {lab=vdd}
N 4920 -530 4920 -510 {lab=}
N 4920 -510 4920 -490 {lab=}
N 4920 -460 4920 -430 {lab=}
C {lab_pin.sym} 4920 -430 0 1 {name=lp42 lab=vss}
C {lab_pin.sym} 4880 -560 0 0 {name=lp43 lab=den_b}
C {lab_pin.sym} 4880 -460 0 0 {name=lp44 lab=den_b}
N 4920 -510 5040 -510 {lab=den}
C {opin.sym} 5040 -510 0 0 {name=p13 lab=den}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 -900 0 0 {name=Mpi_p l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 -820 0 0 {name=Mpi_n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 3020 -900 3020 -930 {lab=}
C {lab_pin.sym} 3020 -930 0 1 {name=lp45 lab=vdd}
N 3020 -870 3020 -860 {lab=}
N 3020 -860 3020 -850 {lab=}
N 3020 -820 3020 -790 {lab=}
C {lab_pin.sym} 3020 -790 0 1 {name=lp46 lab=vss}
N 2980 -900 2980 -860 {lab=}
N 2980 -860 2980 -820 {lab=}
N 2900 -860 2980 -860 {lab=pd}
C {ipin.sym} 2900 -860 0 0 {name=p11 lab=pd}
N 3020 -860 3100 -860 {lab=pdb}
C {lab_wire.sym} 3100 -860 0 0 {name=lw47 lab=pdb}
C {sg13g2_pr/sg13_lv_pmos.sym} 3400 -900 0 0 {name=Mli_p l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3400 -820 0 0 {name=Mli_n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 3420 -900 3420 -930 {lab=}
C {lab_pin.sym} 3420 -930 0 1 {name=lp48 lab=vdd}
N 3420 -870 3420 -860 {lab=}
N 3420 -860 3420 -850 {lab=}
N 3420 -820 3420 -790 {lab=}
C {lab_pin.sym} 3420 -790 0 1 {name=lp49 lab=vss}
N 3380 -900 3380 -860 {lab=}
N 3380 -860 3380 -820 {lab=}
N 3300 -860 3380 -860 {lab=lp}
C {ipin.sym} 3300 -860 0 0 {name=p12 lab=lp}
N 3420 -860 3500 -860 {lab=lpb}
C {lab_wire.sym} 3500 -860 0 0 {name=lw50 lab=lpb}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 -900 0 0 {name=Mik_p l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 -820 0 0 {name=Mik_n l=1u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2720 -900 2720 -930 {lab=}
C {lab_pin.sym} 2720 -930 0 1 {name=lp51 lab=vdd}
N 2720 -870 2720 -860 {lab=}
N 2720 -860 2720 -850 {lab=}
N 2720 -820 2720 -790 {lab=}
C {lab_pin.sym} 2720 -790 0 1 {name=lp52 lab=vss}
N 2680 -900 2680 -860 {lab=}
N 2680 -860 2680 -820 {lab=}
N 2620 -860 2680 -860 {lab=}
C {lab_pin.sym} 2620 -860 0 0 {name=lp53 lab=vbnc}
N 2720 -860 2800 -860 {lab=}
C {lab_wire.sym} 2800 -860 0 0 {name=lw54 lab=vbnlow}
C {sg13g2_pr/rppd.sym} 20 -650 0 0 {name=Rp2 w=0.5e-6 l=9e-6 model=rppd body=vss spiceprefix=X b=0 m=1 value=4.63k}
N 20 -700 20 -680 {lab=}
N 20 -620 20 -590 {lab=}
C {sg13g2_pr/sg13_lv_pmos.sym} -60 -650 0 1 {name=Msp l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
N -80 -680 -80 -700 {lab=}
N -80 -650 -80 -680 {lab=}
N -80 -620 20 -620 {lab=}
C {lab_pin.sym} -40 -650 0 1 {name=lp55 lab=lpb}
T {Mt1, Mt4 (_n, _p: transmission gates, _u: pull-ups),
1 um at L 0.13: P1b's and P4b's gates on vpm in the full
mode, on vdd in lp. No current flows in them, so the halves
copy vpm exactly; a drain switch at ~0.7 V would drop
0.47 V (body effect) and starve the half it carries.} 1080 -1060 0 0 0.2 0.2 {}
T {Mncr2, Mnr2: a second two-finger Mn replica, its
source opened by Msw2 (4 um, ~2 mV at 22 uA) in the
full mode: in lp P2's 43.75 uA sets half the density,
so the aux pair runs at half current and P2 keeps
Mpm's 2 um fingers (1 um halves ran 5 % high).} 3120 60 0 0 0.2 0.2 {}
T {Msr, Ms1s, Ms2s: source switches (gate pdb),
W in proportion to each device's current (32, 16,
16 um, 8 um units: ~1 mV each, so the ratio holds
to 0.3 %; at 4, 2, 2 um the drops differed by 0.4 mV
and the currents moved 0.6 %); in pd Mref, Ms1 and Ms2 draw nothing
even with the receiver's reference still on (V3),
and iref's pin rises to its source's compliance.
A series switch at the pin (~0.45 V) dropped
0.6 V at ss_cold and starved the reference.} 560 100 0 0 0.2 0.2 {}
T {Mpu: vpm to vdd in pd: P1-P5 off.} 700 -780 0 0 0.2 0.2 {}
T {Moff1-4 (1 um): vbcg, vbnc,
vbn, vbc to vss in pd (Moff3
through Mik, right); Moff5
(2 um): vbpc to vdd. Each line
at its devices' off level, the
0.15-4 pF discharged in ns.} 1860 -150 0 0 0.2 0.2 {}
T {Mna_p, Mna_n with Minvp, Minvn: den_b = not (det_en and not pd);
Mde_p, Mde_n: den to both lna_det cells, so the detectors are off in
pd whatever det_en says. 8/4 um: each lna_det's zero timer (Rdl into Cdl,
~0.5 us) draws ~4 uA from den as it rises; through a 1 um PMOS den sagged
~12 mV and crept back over a microsecond, and the test-mode readings with
it (6.4 uV between the last two windows at tt, against 1.2 uV).} 4760 -380 0 0 0.2 0.2 {}
T {Mpi, Mli: pdb, lpb; small, static.} 2960 -980 0 0 0.2 0.2 {}
T {Mik_p (1/0.13 um), Mik_n (0.5/1 um): vbnlow = not vbnc,
tripping near 0.55 V. Moff3 holds vbn at vss until vbnc lets
Mncr conduct: P2 would otherwise run the small Cdn to 1.14 V
(72 % over) while Cdnc's 1.95 pF rises (wakeup bench, tt);
with it 0.8 %. In pd vbnc is at vss, so vbn is too.} 2520 -1080 0 0 0.2 0.2 {}
