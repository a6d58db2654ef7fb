v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {lna_mux: test-pin multiplexer of cinlna-sg13. Four transmission gates onto tp, gate i closed by s<i> (one-hot from lna_ctrl).
a0 = det_in.dout, a1 = det_out.dout (<= 2 kOhm, 0.2-0.9 V), a2 = vbcg (0.6-0.8 V), a3 = vbn (0.5-0.7 V). All s low: every gate open, tp high-Z.
Tester on tp: 1 MOhm || 10 pF. Design review F6: at ss 1.08 V -40 C Vthn+|Vthp| ~ vdd, so near 0.55 V both TG devices are in weak inversion.} -40 -420 0 0 0.3 0.3 {}
C {ipin.sym} -200 -300 0 0 {name=p0 lab=a0}
C {ipin.sym} -200 -270 0 0 {name=p1 lab=a1}
C {ipin.sym} -200 -240 0 0 {name=p2 lab=a2}
C {ipin.sym} -200 -210 0 0 {name=p3 lab=a3}
C {ipin.sym} -200 -180 0 0 {name=p4 lab=s0}
C {ipin.sym} -200 -150 0 0 {name=p5 lab=s1}
C {ipin.sym} -200 -120 0 0 {name=p6 lab=s2}
C {ipin.sym} -200 -90 0 0 {name=p7 lab=s3}
C {opin.sym} -100 -300 0 0 {name=p8 lab=tp}
C {iopin.sym} -100 -240 0 0 {name=p9 lab=vdd}
C {iopin.sym} -100 -210 0 0 {name=p10 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=MN0 l=0.13u w=100u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=l14 lab=a0}
C {lab_pin.sym} 280 0 0 0 {name=l15 lab=s0}
C {lab_pin.sym} 320 30 0 0 {name=l16 lab=tp}
C {lab_pin.sym} 320 0 0 0 {name=l17 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 180 0 0 {name=MP0 l=0.13u w=100u ng=20 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 180 0 0 {name=l20 lab=sb0}
C {lab_pin.sym} 320 210 0 0 {name=l21 lab=a0}
C {lab_pin.sym} 320 180 0 0 {name=l22 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 380 0 0 {name=MIN0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 380 0 0 {name=l25 lab=s0}
C {lab_pin.sym} 320 380 0 0 {name=l27 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 520 0 0 {name=MIP0 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 490 0 0 {name=l29 lab=vdd}
C {lab_pin.sym} 320 550 0 0 {name=l31 lab=sb0}
T {TG nmos 100u = 20 x 5u, L 0.13u (min, least Ron). At ss_cold the TG
peaks near 0.57 V, where both devices are in weak inversion and
Ron ~ 1/W: 10u+10u gives 12.8 kOhm, 100u+100u 1.0 kOhm (half the 2 kOhm
source; tt 68 Ohm, ff_cold 33 Ohm). Wider buys little: the four TGs
put 0.44-0.47 pF on tp, +7 % on the 2k x 10p settling already.
Bulk vss.} 360 -60 0 0 0.3 0.3 {}
T {TG pmos 100u = 20 x 5u, L 0.13u: equal to the nmos, since in the
dead zone both are in weak inversion and count alike; above 0.7 V
it carries the gate alone (< 140 Ohm at ss_cold). Bulk vdd. Three
open gates leak <= 13 nA into tp at ss_hot (tp high-Z: 13 mV on
the tester's 1 MOhm, a 60 MOhm equivalent).} 360 140 0 0 0.3 0.3 {}
T {inverter nmos 1u, L 0.13u: pulls sb low to close the TG pmos;
small: the mux is static, it switches a few times a test.} 360 350 0 0 0.3 0.3 {}
T {inverter pmos 2u, L 0.13u: 2x the nmos for a mid-rail trip;
charges the TG pmos gate (~0.15 pF) in ~1 ns; holds sb at vdd
(gate open) whenever s is low, with no static current.} 360 490 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 860 0 0 0 {name=MN1 l=0.13u w=100u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 880 -30 0 0 {name=l38 lab=a1}
C {lab_pin.sym} 840 0 0 0 {name=l39 lab=s1}
C {lab_pin.sym} 880 30 0 0 {name=l40 lab=tp}
C {lab_pin.sym} 880 0 0 0 {name=l41 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 860 180 0 0 {name=MP1 l=0.13u w=100u ng=20 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 840 180 0 0 {name=l44 lab=sb1}
C {lab_pin.sym} 880 210 0 0 {name=l45 lab=a1}
C {lab_pin.sym} 880 180 0 0 {name=l46 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 860 380 0 0 {name=MIN1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 840 380 0 0 {name=l49 lab=s1}
C {lab_pin.sym} 880 380 0 0 {name=l51 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 860 520 0 0 {name=MIP1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 880 490 0 0 {name=l53 lab=vdd}
C {lab_pin.sym} 880 550 0 0 {name=l55 lab=sb1}
T {TG 1 (a1 = det_out.dout): all four
devices sized as TG 0, for the same reasons: the inputs share the
0.2-0.9 V range and the same tester load.} 920 -60 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1420 0 0 0 {name=MN2 l=0.13u w=100u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1440 -30 0 0 {name=l59 lab=a2}
C {lab_pin.sym} 1400 0 0 0 {name=l60 lab=s2}
C {lab_pin.sym} 1440 30 0 0 {name=l61 lab=tp}
C {lab_pin.sym} 1440 0 0 0 {name=l62 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1420 180 0 0 {name=MP2 l=0.13u w=100u ng=20 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1400 180 0 0 {name=l65 lab=sb2}
C {lab_pin.sym} 1440 210 0 0 {name=l66 lab=a2}
C {lab_pin.sym} 1440 180 0 0 {name=l67 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1420 380 0 0 {name=MIN2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1400 380 0 0 {name=l70 lab=s2}
C {lab_pin.sym} 1440 380 0 0 {name=l72 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1420 520 0 0 {name=MIP2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1440 490 0 0 {name=l74 lab=vdd}
C {lab_pin.sym} 1440 550 0 0 {name=l76 lab=sb2}
T {TG 2 (a2 = vbcg): all four
devices sized as TG 0, for the same reasons: the inputs share the
0.2-0.9 V range and the same tester load.} 1480 -60 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1980 0 0 0 {name=MN3 l=0.13u w=100u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2000 -30 0 0 {name=l80 lab=a3}
C {lab_pin.sym} 1960 0 0 0 {name=l81 lab=s3}
C {lab_pin.sym} 2000 30 0 0 {name=l82 lab=tp}
C {lab_pin.sym} 2000 0 0 0 {name=l83 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1980 180 0 0 {name=MP3 l=0.13u w=100u ng=20 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1960 180 0 0 {name=l86 lab=sb3}
C {lab_pin.sym} 2000 210 0 0 {name=l87 lab=a3}
C {lab_pin.sym} 2000 180 0 0 {name=l88 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1980 380 0 0 {name=MIN3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1960 380 0 0 {name=l91 lab=s3}
C {lab_pin.sym} 2000 380 0 0 {name=l93 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1980 520 0 0 {name=MIP3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2000 490 0 0 {name=l95 lab=vdd}
C {lab_pin.sym} 2000 550 0 0 {name=l97 lab=sb3}
T {TG 3 (a3 = vbn): all four
devices sized as TG 0, for the same reasons: the inputs share the
0.2-0.9 V range and the same tester load.} 2040 -60 0 0 0.3 0.3 {}
T {Estimated wire loads (docs/layout.md, "Wire loads of the schematic cells and the top level"): 0.1 fF per um of route,
lengths in a cell of about 70 x 30 um (four gates side by side, each 20 fingers of 5 um in n and p). a<i>: cell edge to
the gate's n and p drains; s<i>, sb<i>: inverter to the TG gates; tp runs across the four gates. They stay until lna_mux is drawn.} 0 650 0 0 0.3 0.3 {}
C {capa.sym} 0 800 0 0 {name=Cw1 m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 0 770 0 0 {name=lw1a lab=a0}
C {lab_pin.sym} 0 830 0 0 {name=lw1b lab=vss}
T {a0 20 um} -20 850 0 0 0.2 0.2 {}
C {capa.sym} 160 800 0 0 {name=Cw2 m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 160 770 0 0 {name=lw2a lab=a1}
T {a1 20 um} 140 850 0 0 0.2 0.2 {}
C {capa.sym} 320 800 0 0 {name=Cw3 m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 320 770 0 0 {name=lw3a lab=a2}
T {a2 20 um} 300 850 0 0 0.2 0.2 {}
C {capa.sym} 480 800 0 0 {name=Cw4 m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 480 770 0 0 {name=lw4a lab=a3}
T {a3 20 um} 460 850 0 0 0.2 0.2 {}
C {capa.sym} 640 800 0 0 {name=Cw5 m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 640 770 0 0 {name=lw5a lab=s0}
T {s0 20 um} 620 850 0 0 0.2 0.2 {}
C {capa.sym} 800 800 0 0 {name=Cw6 m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 800 770 0 0 {name=lw6a lab=s1}
T {s1 20 um} 780 850 0 0 0.2 0.2 {}
C {capa.sym} 960 800 0 0 {name=Cw7 m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 960 770 0 0 {name=lw7a lab=s2}
T {s2 20 um} 940 850 0 0 0.2 0.2 {}
C {capa.sym} 1120 800 0 0 {name=Cw8 m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 1120 770 0 0 {name=lw8a lab=s3}
T {s3 20 um} 1100 850 0 0 0.2 0.2 {}
C {capa.sym} 1280 800 0 0 {name=Cw9 m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 1280 770 0 0 {name=lw9a lab=sb0}
T {sb0 20 um} 1260 850 0 0 0.2 0.2 {}
C {capa.sym} 1440 800 0 0 {name=Cw10 m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 1440 770 0 0 {name=lw10a lab=sb1}
T {sb1 20 um} 1420 850 0 0 0.2 0.2 {}
C {capa.sym} 1600 800 0 0 {name=Cw11 m=1 value=2f footprint=1206 device="wire load"}
T {sb2 20 um} 1580 850 0 0 0.2 0.2 {}
C {capa.sym} 1760 800 0 0 {name=Cw12 m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 1760 770 0 0 {name=lw12a lab=sb3}
T {sb3 20 um} 1740 850 0 0 0.2 0.2 {}
C {capa.sym} 1920 800 0 0 {name=Cw13 m=1 value=7f footprint=1206 device="wire load"}
C {lab_pin.sym} 1920 770 0 0 {name=lw13a lab=tp}
T {tp 70 um} 1900 850 0 0 0.2 0.2 {}

N 280 380 280 520 {lab=s0}
N 320 30 320 150 {lab=tp}
N 880 30 880 150 {lab=tp}
N 1440 30 1440 150 {lab=tp}
N 2000 30 2000 150 {lab=tp}
N 0 830 160 830 {lab=vss}
N 320 380 320 410 {lab=vss}
N 160 830 320 830 {lab=vss}
N 320 830 480 830 {lab=vss}
N 480 830 640 830 {lab=vss}
N 640 830 800 830 {lab=vss}
N 880 380 880 410 {lab=vss}
N 800 830 960 830 {lab=vss}
N 960 830 1120 830 {lab=vss}
N 1120 830 1280 830 {lab=vss}
N 1440 380 1440 410 {lab=vss}
N 1280 830 1440 830 {lab=vss}
N 1440 830 1600 830 {lab=vss}
N 1600 830 1760 830 {lab=vss}
N 1760 830 1920 830 {lab=vss}
N 2000 380 2000 410 {lab=vss}
N 280 180 280 350 {lab=sb0}
N 280 350 320 350 {lab=sb0}
N 320 490 320 520 {lab=vdd}
N 880 490 880 520 {lab=vdd}
N 1440 490 1440 520 {lab=vdd}
N 2000 490 2000 520 {lab=vdd}
N 840 380 840 520 {lab=s1}
N 840 180 840 350 {lab=sb1}
N 840 350 880 350 {lab=sb1}
N 1400 380 1400 520 {lab=s2}
N 1400 180 1400 350 {lab=sb2}
N 1400 350 1440 350 {lab=sb2}
N 1440 550 1600 550 {lab=sb2}
N 1600 550 1600 770 {lab=sb2}
N 1960 380 1960 520 {lab=s3}
N 1960 180 1960 350 {lab=sb3}
N 1960 350 2000 350 {lab=sb3}