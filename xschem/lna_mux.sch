v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {lna_mux: test-pin multiplexer of cinlna-sg13. Four transmission gates onto tp, gate i closed by s<i> (one-hot from lna_ctrl).
a0 = det_in.dout, a1 = det_out.dout (<= 2 kOhm, 0.2-0.9 V), a2 = vbcg (0.6-0.8 V), a3 = vbn (0.5-0.7 V). All s low: every gate open, tp high-Z.
Tester on tp: 1 MOhm || 10 pF. Design review F6: at ss 1.08 V -40 C Vthn+|Vthp| ~ vdd, so near 0.55 V both TG devices are in weak inversion.} -100 -760 0 0 0.3 0.3 {}
C {ipin.sym} 230 -240 1 0 {name=p0 lab=a0}
C {ipin.sym} 1070 -240 1 0 {name=p1 lab=a1}
C {ipin.sym} 1910 -240 1 0 {name=p2 lab=a2}
C {ipin.sym} 2750 -240 1 0 {name=p3 lab=a3}
C {ipin.sym} -20 200 0 0 {name=p4 lab=s0}
C {ipin.sym} 820 200 0 0 {name=p5 lab=s1}
C {ipin.sym} 1660 200 0 0 {name=p6 lab=s2}
C {ipin.sym} 2500 200 0 0 {name=p7 lab=s3}
C {opin.sym} 3380 320 0 0 {name=p8 lab=tp}
C {iopin.sym} -100 -400 2 0 {name=p9 lab=vdd}
C {iopin.sym} -100 -360 2 0 {name=p10 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 0 0 0 {name=MN0 l=0.13u w=100u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 230 0 0 1 {name=l1 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 0 2 0 {name=MP0 l=0.13u w=100u ng=20 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 330 0 0 0 {name=l2 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 80 0 1 {name=MIN0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 700 140 0 1 {name=l3 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 -80 0 1 {name=MIP0 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 700 -140 0 1 {name=l4 lab=vdd}
C {lab_wire.sym} 620 0 0 0 {name=lw0 lab=sb0}
C {sg13g2_pr/sg13_lv_nmos.sym} 940 0 0 0 {name=MN1 l=0.13u w=100u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1070 0 0 1 {name=l5 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 0 2 0 {name=MP1 l=0.13u w=100u ng=20 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1170 0 0 0 {name=l6 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 80 0 1 {name=MIN1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1540 140 0 1 {name=l7 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 -80 0 1 {name=MIP1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1540 -140 0 1 {name=l8 lab=vdd}
C {lab_wire.sym} 1460 0 0 0 {name=lw1 lab=sb1}
C {sg13g2_pr/sg13_lv_nmos.sym} 1780 0 0 0 {name=MN2 l=0.13u w=100u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1910 0 0 1 {name=l9 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2140 0 2 0 {name=MP2 l=0.13u w=100u ng=20 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2010 0 0 0 {name=l10 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 80 0 1 {name=MIN2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2380 140 0 1 {name=l11 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 -80 0 1 {name=MIP2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2380 -140 0 1 {name=l12 lab=vdd}
C {lab_wire.sym} 2300 0 0 0 {name=lw2 lab=sb2}
C {sg13g2_pr/sg13_lv_nmos.sym} 2620 0 0 0 {name=MN3 l=0.13u w=100u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2750 0 0 1 {name=l13 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2980 0 2 0 {name=MP3 l=0.13u w=100u ng=20 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2850 0 0 0 {name=l14 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3240 80 0 1 {name=MIN3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3220 140 0 1 {name=l15 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3240 -80 0 1 {name=MIP3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3220 -140 0 1 {name=l16 lab=vdd}
C {lab_wire.sym} 3140 0 0 0 {name=lw3 lab=sb3}
C {capa.sym} 300 -130 0 0 {name=Cw1 m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 300 -100 0 0 {name=l17 lab=vss}
T {20 um} 315 -110 0 0 0.2 0.2 {}
C {capa.sym} 1140 -130 0 0 {name=Cw2 m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 1140 -100 0 0 {name=l18 lab=vss}
T {20 um} 1155 -110 0 0 0.2 0.2 {}
C {capa.sym} 1980 -130 0 0 {name=Cw3 m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 1980 -100 0 0 {name=l19 lab=vss}
T {20 um} 1995 -110 0 0 0.2 0.2 {}
C {capa.sym} 2820 -130 0 0 {name=Cw4 m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 2820 -100 0 0 {name=l20 lab=vss}
T {20 um} 2835 -110 0 0 0.2 0.2 {}
C {capa.sym} 500 230 0 0 {name=Cw5 m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 500 260 0 0 {name=l21 lab=vss}
T {20 um} 515 250 0 0 0.2 0.2 {}
C {capa.sym} 1340 230 0 0 {name=Cw6 m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 1340 260 0 0 {name=l22 lab=vss}
T {20 um} 1355 250 0 0 0.2 0.2 {}
C {capa.sym} 2180 230 0 0 {name=Cw7 m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 2180 260 0 0 {name=l23 lab=vss}
T {20 um} 2195 250 0 0 0.2 0.2 {}
C {capa.sym} 3020 230 0 0 {name=Cw8 m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 3020 260 0 0 {name=l24 lab=vss}
T {20 um} 3035 250 0 0 0.2 0.2 {}
C {capa.sym} 540 30 0 0 {name=Cw9 m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 540 60 0 0 {name=l25 lab=vss}
T {20 um} 555 50 0 0 0.2 0.2 {}
C {capa.sym} 1380 30 0 0 {name=Cw10 m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 1380 60 0 0 {name=l26 lab=vss}
T {20 um} 1395 50 0 0 0.2 0.2 {}
C {capa.sym} 2220 30 0 0 {name=Cw11 m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 2220 60 0 0 {name=l27 lab=vss}
T {20 um} 2235 50 0 0 0.2 0.2 {}
C {capa.sym} 3060 30 0 0 {name=Cw12 m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 3060 60 0 0 {name=l28 lab=vss}
T {20 um} 3075 50 0 0 0.2 0.2 {}
C {capa.sym} 2820 350 0 0 {name=Cw13 m=1 value=7f footprint=1206 device="wire load"}
C {lab_pin.sym} 2820 380 0 0 {name=l29 lab=vss}
T {70 um} 2835 370 0 0 0.2 0.2 {}
T {MN0, TG nmos 100u = 20 x 5u, L 0.13u (min, least Ron). At ss_cold
the TG peaks near 0.57 V, where both devices are in weak inversion and
Ron ~ 1/W: 10u+10u gives 12.8 kOhm, 100u+100u 1.0 kOhm (half the
2 kOhm source; tt 68 Ohm, ff_cold 33 Ohm). Wider buys little: the four
TGs put 0.44-0.47 pF on tp, +7 % on the 2k x 10p settling already.
Bulk vss.} -100 -620 0 0 0.2 0.2 {}
T {MP0, TG pmos 100u = 20 x 5u, L 0.13u: equal to the nmos, since in
the dead zone both are in weak inversion and count alike; above 0.7 V
it carries the gate alone (< 140 Ohm at ss_cold). Bulk vdd. Three
open gates leak <= 13 nA into tp at ss_hot (tp high-Z: 13 mV on the
tester's 1 MOhm, a 60 MOhm equivalent).} -100 -520 0 0 0.2 0.2 {}
T {MIN0, inverter nmos 1u, L 0.13u: pulls sb low to
close the TG pmos; small: the mux is static, it
switches a few times a test.
MIP0, inverter pmos 2u, L 0.13u: 2x the nmos for a
mid-rail trip; charges the TG pmos gate (~0.15 pF)
in ~1 ns; holds sb at vdd (gate open) whenever s is
low, with no static current.} 440 -400 0 0 0.2 0.2 {}
T {TG 1 and its inverter (a1 = det_out.dout): sized as
TG 0, for the same reasons: the inputs share the 0.2-0.9 V
range and the same tester load.} 880 -400 0 0 0.2 0.2 {}
T {TG 2 and its inverter (a2 = vbcg): sized as
TG 0, for the same reasons: the inputs share the 0.2-0.9 V
range and the same tester load.} 1720 -400 0 0 0.2 0.2 {}
T {TG 3 and its inverter (a3 = vbn): sized as
TG 0, for the same reasons: the inputs share the 0.2-0.9 V
range and the same tester load.} 2560 -400 0 0 0.2 0.2 {}
T {Wire loads Cw1-Cw13, estimated (docs/layout.md, "Wire loads of the schematic cells and the top level"): 0.1 fF per um of route, lengths in a cell of about
70 x 30 um (four gates side by side, each 20 fingers of 5 um in n and p). a<i>: cell edge to the gate's n and p drains; s<i>, sb<i>: inverter to the TG gates;
tp runs across the four gates. Each Cw sits at the net it loads, with its route length beside it. They stay until lna_mux is drawn.} -100 440 0 0 0.2 0.2 {}
N 120 -30 120 -60 {lab=a0}
N 120 -60 230 -60 {lab=a0}
N 230 -60 440 -60 {lab=a0}
N 440 -60 440 -30 {lab=a0}
N 230 -60 230 -160 {lab=a0}
N 230 -160 230 -240 {lab=a0}
N 230 -160 300 -160 {lab=a0}
N 120 30 120 60 {lab=tp}
N 120 60 230 60 {lab=tp}
N 230 60 440 60 {lab=tp}
N 440 60 440 30 {lab=tp}
N 230 60 230 320 {lab=tp}
N 120 0 230 0 {lab=vss}
N 440 0 330 0 {lab=vdd}
N 480 0 540 0 {lab=sb0}
N 540 0 700 0 {lab=sb0}
N 700 -50 700 0 {lab=sb0}
N 700 0 700 50 {lab=sb0}
N 700 -80 700 -110 {lab=vdd}
N 700 -110 700 -140 {lab=vdd}
N 700 80 700 110 {lab=vss}
N 700 110 700 140 {lab=vss}
N 740 -80 740 80 {lab=s0}
N 740 80 740 200 {lab=s0}
N 740 200 500 200 {lab=s0}
N 500 200 40 200 {lab=s0}
N 40 200 40 0 {lab=s0}
N 40 0 80 0 {lab=s0}
N -20 200 40 200 {lab=s0}
N 960 -30 960 -60 {lab=a1}
N 960 -60 1070 -60 {lab=a1}
N 1070 -60 1280 -60 {lab=a1}
N 1280 -60 1280 -30 {lab=a1}
N 1070 -60 1070 -160 {lab=a1}
N 1070 -160 1070 -240 {lab=a1}
N 1070 -160 1140 -160 {lab=a1}
N 960 30 960 60 {lab=tp}
N 960 60 1070 60 {lab=tp}
N 1070 60 1280 60 {lab=tp}
N 1280 60 1280 30 {lab=tp}
N 1070 60 1070 320 {lab=tp}
N 960 0 1070 0 {lab=vss}
N 1280 0 1170 0 {lab=vdd}
N 1320 0 1380 0 {lab=sb1}
N 1380 0 1540 0 {lab=sb1}
N 1540 -50 1540 0 {lab=sb1}
N 1540 0 1540 50 {lab=sb1}
N 1540 -80 1540 -110 {lab=vdd}
N 1540 -110 1540 -140 {lab=vdd}
N 1540 80 1540 110 {lab=vss}
N 1540 110 1540 140 {lab=vss}
N 1580 -80 1580 80 {lab=s1}
N 1580 80 1580 200 {lab=s1}
N 1580 200 1340 200 {lab=s1}
N 1340 200 880 200 {lab=s1}
N 880 200 880 0 {lab=s1}
N 880 0 920 0 {lab=s1}
N 820 200 880 200 {lab=s1}
N 1800 -30 1800 -60 {lab=a2}
N 1800 -60 1910 -60 {lab=a2}
N 1910 -60 2120 -60 {lab=a2}
N 2120 -60 2120 -30 {lab=a2}
N 1910 -60 1910 -160 {lab=a2}
N 1910 -160 1910 -240 {lab=a2}
N 1910 -160 1980 -160 {lab=a2}
N 1800 30 1800 60 {lab=tp}
N 1800 60 1910 60 {lab=tp}
N 1910 60 2120 60 {lab=tp}
N 2120 60 2120 30 {lab=tp}
N 1910 60 1910 320 {lab=tp}
N 1800 0 1910 0 {lab=vss}
N 2120 0 2010 0 {lab=vdd}
N 2160 0 2220 0 {lab=sb2}
N 2220 0 2380 0 {lab=sb2}
N 2380 -50 2380 0 {lab=sb2}
N 2380 0 2380 50 {lab=sb2}
N 2380 -80 2380 -110 {lab=vdd}
N 2380 -110 2380 -140 {lab=vdd}
N 2380 80 2380 110 {lab=vss}
N 2380 110 2380 140 {lab=vss}
N 2420 -80 2420 80 {lab=s2}
N 2420 80 2420 200 {lab=s2}
N 2420 200 2180 200 {lab=s2}
N 2180 200 1720 200 {lab=s2}
N 1720 200 1720 0 {lab=s2}
N 1720 0 1760 0 {lab=s2}
N 1660 200 1720 200 {lab=s2}
N 2640 -30 2640 -60 {lab=a3}
N 2640 -60 2750 -60 {lab=a3}
N 2750 -60 2960 -60 {lab=a3}
N 2960 -60 2960 -30 {lab=a3}
N 2750 -60 2750 -160 {lab=a3}
N 2750 -160 2750 -240 {lab=a3}
N 2750 -160 2820 -160 {lab=a3}
N 2640 30 2640 60 {lab=tp}
N 2640 60 2750 60 {lab=tp}
N 2750 60 2960 60 {lab=tp}
N 2960 60 2960 30 {lab=tp}
N 2750 60 2750 320 {lab=tp}
N 2640 0 2750 0 {lab=vss}
N 2960 0 2850 0 {lab=vdd}
N 3000 0 3060 0 {lab=sb3}
N 3060 0 3220 0 {lab=sb3}
N 3220 -50 3220 0 {lab=sb3}
N 3220 0 3220 50 {lab=sb3}
N 3220 -80 3220 -110 {lab=vdd}
N 3220 -110 3220 -140 {lab=vdd}
N 3220 80 3220 110 {lab=vss}
N 3220 110 3220 140 {lab=vss}
N 3260 -80 3260 80 {lab=s3}
N 3260 80 3260 200 {lab=s3}
N 3260 200 3020 200 {lab=s3}
N 3020 200 2560 200 {lab=s3}
N 2560 200 2560 0 {lab=s3}
N 2560 0 2600 0 {lab=s3}
N 2500 200 2560 200 {lab=s3}
N 230 320 1070 320 {lab=tp}
N 1070 320 1910 320 {lab=tp}
N 1910 320 2750 320 {lab=tp}
N 2750 320 2820 320 {lab=tp}
N 2820 320 3380 320 {lab=tp}
