v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {lna_bias: replica bias of cinlna-sg13 (architecture.md, Cells and ports; F12).
iref (50 uA from the bench) sets 25 uA in a replica branch (P2 and P4 scale theirs by finger count); each replica is one finger of the
device it biases, so currents track iref and the finger ratio. vbd = 0 and its branch off when det_en = 0.} -300 -800 0 0 0.3 0.3 {}
C {ipin.sym} -300 -360 0 0 {name=p1 lab=iref}
C {opin.sym} -300 -320 0 0 {name=p2 lab=vbcg}
C {opin.sym} -300 -280 0 0 {name=p3 lab=vbn}
C {opin.sym} -300 -240 0 0 {name=p4 lab=vbnc}
C {opin.sym} -300 -200 0 0 {name=p5 lab=vbpc}
C {opin.sym} -300 -160 0 0 {name=p6 lab=vbc}
C {opin.sym} -300 -120 0 0 {name=p7 lab=vbd}
C {ipin.sym} -300 -80 0 0 {name=p8 lab=det_en}
C {iopin.sym} -300 -40 0 0 {name=p9 lab=vdd}
C {iopin.sym} -300 0 0 0 {name=p10 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=Mref l=0.5u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=iref}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {Mref: iref diode, 4 x 2 um fingers, L 0.5 um: the mirrors use long L so their
currents hold against Vds at 1.08 V (first cut at L 0.13 lost 20 % at ss_hot).} 60 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=Ms1 l=0.5u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=l5 lab=vpm}
C {lab_pin.sym} 20 300 0 1 {name=l8 lab=vss}
T {Ms1: 25 uA into the PMOS mirror diode.} 60 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -300 0 0 {name=Mpm l=0.5u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -330 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} -20 -300 0 0 {name=l10 lab=vpm}
T {Mpm: PMOS mirror diode, 25 uA, L 0.5 um; P1-P5 (same size) copy it.} 60 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -300 0 0 {name=P1 l=0.5u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -270 0 1 {name=l15 lab=vbcg}
T {P1: 25 uA into the M1 replica.} 460 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=Mr1 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 0 0 0 {name=l18 lab=vbcg}
C {lab_pin.sym} 420 0 0 1 {name=l20 lab=vss}
T {Mr1: one 0.8 um finger of M1 (80 fingers): M1 = 80 x 25 uA = 2.0 mA.} 460 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 300 0 0 {name=Rr1 w=0.5e-6 l=1.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 270 0 1 {name=l21 lab=sr1}
T {Rr1 ~ 880 ohm = 80 x R_Ls (11 ohm): the replica sees
the same 22 mV that the choke lifts rfin by (F12).} 440 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -300 0 0 {name=P2 l=0.5u w=6u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 -300 0 0 {name=l24 lab=vpm}
C {lab_pin.sym} 820 -270 0 1 {name=l25 lab=vbn}
T {P2: 3 fingers, 18.75 uA into the Mn replica: the aux pair at 100 x 18.75 uA ~ 1.9 mA;
more starves xa of headroom at 1.08 V, 85 C (docs/failures.md, 39).} 860 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=Mncr l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 0 0 0 {name=l28 lab=vbnc}
C {lab_pin.sym} 820 30 0 1 {name=l29 lab=nr}
C {lab_pin.sym} 820 0 0 1 {name=l30 lab=vss}
T {Mncr: replica of one Mnc finger; holds nr at n1 (~0.2 V).} 860 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 300 0 0 {name=Mnr l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 300 0 0 {name=l32 lab=vbn}
C {lab_pin.sym} 820 300 0 1 {name=l34 lab=vss}
T {Mnr: one 0.9 um finger of Mn (100): Mn = 100 x its current, same Vds as Mn.} 860 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -300 0 0 {name=P3 l=0.5u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 -300 0 0 {name=l36 lab=vpm}
T {P3: 25 uA for vbnc.} 1260 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=Mnc2 l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 0 0 0 {name=l40 lab=vbnc}
C {lab_pin.sym} 1220 0 0 1 {name=l42 lab=vss}
T {Mnc2: Vgs of one Mnc finger at its current.} 1260 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 300 0 0 {name=Rn w=0.5e-6 l=15e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 270 0 1 {name=l43 lab=sn}
T {Rn ~ 8 kohm: 25 uA x 8 k = 0.2 V = n1, Mn Vds.} 1240 240 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1600 -300 0 0 {name=Rp w=0.5e-6 l=19e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 -270 0 1 {name=l46 lab=sp}
T {Rp ~ 10 kohm: p1 ~ vdd - 0.2-0.25 V, Mp Vsd (docs/review.md, P1:
Mp and Mpc share |Vgs,p|; Mp gets a fixed share at any supply).} 1640 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 0 0 0 {name=Mpc2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 0 0 0 {name=l48 lab=vbpc}
C {lab_pin.sym} 1620 0 0 1 {name=l50 lab=vdd}
T {Mpc2: one 2 um finger of Mpc (80 fingers at 22.5 uA each).} 1660 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 300 0 0 {name=Ms2 l=0.5u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 300 0 0 {name=l52 lab=iref}
C {lab_pin.sym} 1620 300 0 1 {name=l54 lab=vss}
T {Ms2: 25 uA sink for vbpc.} 1660 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 -300 0 0 {name=P4 l=0.5u w=12u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 -330 0 1 {name=l55 lab=vdd}
C {lab_pin.sym} 1980 -300 0 0 {name=l56 lab=vpm}
T {P4: 6 fingers, 37.5 uA into the Mc replica: Mc at 48 x 37.5 uA ~ 1.8 mA, the gain
and the RL and Mc noise terms of the drawn core (docs/failures.md, 39).} 2060 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 0 0 0 {name=Mcr l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1980 0 0 0 {name=l60 lab=vbc}
C {lab_pin.sym} 2020 0 0 1 {name=l62 lab=vss}
T {Mcr: one 0.5 um finger of Mc (48): Mc = 48 x its current.} 2060 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 -300 0 0 {name=Minvp l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2380 -300 0 0 {name=l64 lab=det_en}
C {lab_pin.sym} 2420 -270 0 1 {name=l65 lab=den_b}
T {inverter: den_b = not det_en.} 2460 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 0 0 0 {name=Minvn l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 0 0 1 {name=l70 lab=vss}
T {} 2460 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 -600 0 0 {name=P5 l=0.5u w=16u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 -630 0 1 {name=l71 lab=vdd}
C {lab_pin.sym} 2780 -600 0 0 {name=l72 lab=vpm}
C {lab_pin.sym} 2820 -570 0 1 {name=l73 lab=p5}
T {P5: 50 uA for the detector bias (test mode only).} 2860 -660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 -300 0 0 {name=Psw l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 -270 0 1 {name=l77 lab=vbd}
C {lab_pin.sym} 2820 -300 0 1 {name=l78 lab=vdd}
T {Psw: opens the vbd branch when det_en = 0.} 2860 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 0 0 0 {name=Mdr l=0.5u w=32u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2780 0 0 0 {name=l80 lab=vbd}
C {lab_pin.sym} 2820 0 0 1 {name=l82 lab=vss}
T {Mdr: replica of lna_det's Md (2 um x 0.5 um fingers), 16 fingers at 48 uA = 0.75 uA per
square, Md's density: vbd ~ 0.33 V at tt. 1/gm ~ 1 kohm: lna_det needs vbd from <= 1 kohm
with ~2 pF, or level steps kick vbd through Mt and move din.} 2860 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 300 0 0 {name=Mpd l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 270 0 1 {name=l83 lab=vbd}
C {lab_pin.sym} 2780 300 0 0 {name=l84 lab=den_b}
C {lab_pin.sym} 2820 300 0 1 {name=l86 lab=vss}
T {Mpd: holds vbd at 0 when det_en = 0 (detectors draw nothing).} 2860 240 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3200 0 0 0 {name=Cdn model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3200 -30 0 1 {name=l87 lab=vbn}
T {Cd* 0.15 pF each: quiet bias nodes.} 3240 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3400 0 0 0 {name=Cdnc model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3400 -30 0 1 {name=l89 lab=vbnc}
T {} 3440 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3600 0 0 0 {name=Cdpc model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3600 -30 0 1 {name=l91 lab=vbpc}
C {lab_pin.sym} 3600 30 0 1 {name=l92 lab=vdd}
T {} 3640 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3800 0 0 0 {name=Cdc model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3800 -30 0 1 {name=l93 lab=vbc}
C {lab_pin.sym} 3800 30 0 1 {name=l94 lab=vss}
T {} 3840 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 4000 0 0 0 {name=Cdd model=cap_cmim w=36e-6 l=36e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 4000 -30 0 1 {name=l95 lab=vbd}
T {Cdd 2 pF: holds vbd through level steps (lna_det).} 4040 -60 0 0 0.2 0.2 {}
T {Estimated wire loads (docs/layout.md, "Wire loads of the schematic cells and the top level"): 0.1 fF per um
of route, lengths in a cell of about 90 x 40 um (six replica branches side by side under one PMOS mirror row,
the decoupling MIMs beside them): iref and vpm run along the rows; each output from its replica to the cell edge.} 0 650 0 0 0.3 0.3 {}
C {capa.sym} 0 800 0 0 {name=Cw1 m=1 value=6f footprint=1206 device="wire load"}
C {lab_pin.sym} 0 770 0 1 {name=l97 lab=iref}
C {lab_pin.sym} 0 830 0 1 {name=l98 lab=vss}
T {iref 60 um} -20 850 0 0 0.2 0.2 {}
C {capa.sym} 160 800 0 0 {name=Cw2 m=1 value=9f footprint=1206 device="wire load"}
C {lab_pin.sym} 160 770 0 1 {name=l99 lab=vpm}
T {vpm 90 um} 140 850 0 0 0.2 0.2 {}
C {capa.sym} 320 800 0 0 {name=Cw3 m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 320 770 0 1 {name=l101 lab=vbcg}
T {vbcg 20 um} 300 850 0 0 0.2 0.2 {}
C {capa.sym} 480 800 0 0 {name=Cw4 m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} 480 770 0 1 {name=l103 lab=sr1}
T {sr1 10 um} 460 850 0 0 0.2 0.2 {}
C {capa.sym} 640 800 0 0 {name=Cw5 m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 640 770 0 1 {name=l105 lab=vbn}
T {vbn 20 um} 620 850 0 0 0.2 0.2 {}
C {capa.sym} 800 800 0 0 {name=Cw6 m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} 800 770 0 1 {name=l107 lab=nr}
T {nr 10 um} 780 850 0 0 0.2 0.2 {}
C {capa.sym} 960 800 0 0 {name=Cw7 m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 960 770 0 1 {name=l109 lab=vbnc}
T {vbnc 20 um} 940 850 0 0 0.2 0.2 {}
C {capa.sym} 1120 800 0 0 {name=Cw8 m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} 1120 770 0 1 {name=l111 lab=sn}
T {sn 10 um} 1100 850 0 0 0.2 0.2 {}
C {capa.sym} 1280 800 0 0 {name=Cw9 m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 1280 770 0 1 {name=l113 lab=vbpc}
T {vbpc 20 um} 1260 850 0 0 0.2 0.2 {}
C {capa.sym} 1440 800 0 0 {name=Cw10 m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} 1440 770 0 1 {name=l115 lab=sp}
T {sp 10 um} 1420 850 0 0 0.2 0.2 {}
C {capa.sym} 1600 800 0 0 {name=Cw11 m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 1600 770 0 1 {name=l117 lab=vbc}
T {vbc 20 um} 1580 850 0 0 0.2 0.2 {}
C {capa.sym} 1760 800 0 0 {name=Cw12 m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} 1760 770 0 1 {name=l119 lab=det_en}
T {det_en 10 um} 1740 850 0 0 0.2 0.2 {}
C {capa.sym} 1920 800 0 0 {name=Cw13 m=1 value=3f footprint=1206 device="wire load"}
C {lab_pin.sym} 1920 770 0 1 {name=l121 lab=den_b}
T {den_b 30 um} 1900 850 0 0 0.2 0.2 {}
C {capa.sym} 2080 800 0 0 {name=Cw14 m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} 2080 770 0 1 {name=l123 lab=p5}
T {p5 10 um} 2060 850 0 0 0.2 0.2 {}
C {capa.sym} 2240 800 0 0 {name=Cw15 m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 2240 770 0 1 {name=l125 lab=vbd}
T {vbd 20 um} 2220 850 0 0 0.2 0.2 {}

N -20 0 -20 300 {lab=iref}
N -20 0 -20 -30 {lab=iref}
N -20 -30 20 -30 {lab=iref}
N 20 0 20 30 {lab=vss}
N 20 300 20 330 {lab=vss}
N 0 830 160 830 {lab=vss}
N 160 830 320 830 {lab=vss}
N 20 330 400 330 {lab=vss}
N 320 830 480 830 {lab=vss}
N 480 830 640 830 {lab=vss}
N 640 830 800 830 {lab=vss}
N 820 300 820 330 {lab=vss}
N 800 830 960 830 {lab=vss}
N 960 830 1120 830 {lab=vss}
N 820 330 1200 330 {lab=vss}
N 1120 830 1280 830 {lab=vss}
N 1280 830 1440 830 {lab=vss}
N 1440 830 1600 830 {lab=vss}
N 1620 300 1620 330 {lab=vss}
N 1600 830 1760 830 {lab=vss}
N 1760 830 1920 830 {lab=vss}
N 2020 0 2020 30 {lab=vss}
N 1920 830 2080 830 {lab=vss}
N 2080 830 2240 830 {lab=vss}
N 2420 0 2420 30 {lab=vss}
N 2820 0 2820 30 {lab=vss}
N 2820 300 2820 330 {lab=vss}
N 2820 30 3200 30 {lab=vss}
N 3200 30 3400 30 {lab=vss}
N 3800 30 4000 30 {lab=vss}
N -20 -300 -20 -270 {lab=vpm}
N -20 -270 20 -270 {lab=vpm}
N 20 -270 380 -270 {lab=vpm}
N 380 -270 380 -300 {lab=vpm}
N 20 -330 20 -300 {lab=vdd}
N 20 -330 420 -330 {lab=vdd}
N 420 -330 420 -300 {lab=vdd}
N 420 -330 820 -330 {lab=vdd}
N 820 -330 820 -300 {lab=vdd}
N 820 -330 1220 -330 {lab=vdd}
N 1220 -330 1220 -300 {lab=vdd}
N 1220 -330 1600 -330 {lab=vdd}
N 2020 -330 2020 -300 {lab=vdd}
N 2020 -330 2420 -330 {lab=vdd}
N 2420 -330 2420 -300 {lab=vdd}
N 2820 -630 2820 -600 {lab=vdd}
N 380 0 380 -30 {lab=vbcg}
N 380 -30 420 -30 {lab=vbcg}
N 400 270 420 270 {lab=sr1}
N 420 270 420 30 {lab=sr1}
N 820 -270 820 -30 {lab=vbn}
N 1180 0 1180 -270 {lab=vbnc}
N 1180 -270 1220 -270 {lab=vbnc}
N 1180 0 1180 -30 {lab=vbnc}
N 1180 -30 1220 -30 {lab=vbnc}
N 820 30 820 270 {lab=nr}
N 1200 270 1220 270 {lab=sn}
N 1220 270 1220 30 {lab=sn}
N 1600 -270 1620 -270 {lab=sp}
N 1620 -270 1620 -30 {lab=sp}
N 1580 0 1580 30 {lab=vbpc}
N 1580 30 1620 30 {lab=vbpc}
N 1620 30 1620 270 {lab=vbpc}
N 1980 0 1980 -270 {lab=vbc}
N 1980 -270 2020 -270 {lab=vbc}
N 1980 0 1980 -30 {lab=vbc}
N 1980 -30 2020 -30 {lab=vbc}
N 2380 -300 2380 0 {lab=det_en}
N 2420 -270 2420 -30 {lab=den_b}
N 2420 -270 2780 -270 {lab=den_b}
N 2780 -270 2780 -300 {lab=den_b}
N 2820 -570 2820 -330 {lab=p5}
N 2780 0 2780 -30 {lab=vbd}
N 2780 -30 2820 -30 {lab=vbd}