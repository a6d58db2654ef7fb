v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {lna_mux: test-pin multiplexer of cinlna-sg13. Four transmission gates onto tp, gate i closed by s<i> (one-hot from lna_ctrl) while pd is low.
a0 = det_in.dout, a1 = det_out.dout (<= 2 kOhm, 0.2-0.9 V), a2 = vbcg (0.6-0.8 V), a3 = vbn (0.5-0.7 V). All s low: every gate open, tp high-Z.
pd high (the LNA's power-down, active high, full swing): every gate open whatever s says, tp high-Z, and the cell draws leakage only (static
CMOS, no bias): pdb = not pd gates each slice's NAND2(s<i>, pdb), which drives the TG pmos (low = closed), its inverse the TG nmos.
With pd high the four TG nmos at Vgs = 0 pass leakage only, as with every s low; in pd the mux's inputs sit at vss (vbcg, vbn) or at the
detectors' off level, and the whole LNA draws 0.018 uA at tt with iref held on (pdcur bench: signoff sim signoff/cinlna.toml pdcur --corner tt).
Tester on tp: 1 MOhm || 10 pF. Design review F6: at ss 1.08 V -40 C Vthn+|Vthp| ~ vdd, so near 0.55 V both TG devices are in weak inversion.} -440 -840 0 0 0.3 0.3 {}
C {ipin.sym} 230 -240 1 0 {name=p0 lab=a0}
C {ipin.sym} 1430 -240 1 0 {name=p1 lab=a1}
C {ipin.sym} 2630 -240 1 0 {name=p2 lab=a2}
C {ipin.sym} 3830 -240 1 0 {name=p3 lab=a3}
C {ipin.sym} 800 -240 1 0 {name=p4 lab=s0}
C {ipin.sym} 2000 -240 1 0 {name=p5 lab=s1}
C {ipin.sym} 3200 -240 1 0 {name=p6 lab=s2}
C {ipin.sym} 4400 -240 1 0 {name=p7 lab=s3}
C {ipin.sym} -420 0 0 0 {name=p8 lab=pd}
C {opin.sym} 4780 320 0 0 {name=p9 lab=tp}
C {iopin.sym} -100 -400 2 0 {name=p10 lab=vdd}
C {iopin.sym} -100 -360 2 0 {name=p11 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 -80 0 0 {name=MPPD l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 80 0 0 {name=MNPD l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N -420 0 -320 0 {lab=pd}
N -320 -80 -320 0 {lab=pd}
N -320 0 -320 80 {lab=pd}
N -280 -80 -280 -110 {lab=vdd}
N -280 -110 -280 -140 {lab=vdd}
C {lab_pin.sym} -280 -140 0 1 {name=l1 lab=vdd}
N -280 80 -280 110 {lab=vss}
N -280 110 -280 140 {lab=vss}
C {lab_pin.sym} -280 140 0 1 {name=l2 lab=vss}
N -280 -50 -280 0 {lab=pdb}
N -280 0 -280 50 {lab=pdb}
N -280 0 -180 0 {lab=pdb}
N -180 0 -120 0 {lab=pdb}
C {lab_pin.sym} -120 0 0 1 {name=l3 lab=pdb}
C {capa.sym} -180 30 0 0 {name=Cw14 m=1 value=7f footprint=1206 device="wire load"}
C {lab_pin.sym} -180 60 0 0 {name=l4 lab=vss}
T {70 um} -165 50 0 0 0.2 0.2 {}
T {MPPD, pd inverter pmos 2u, L 0.13u, and MNPD,
nmos 1u: one for the four slices, at the cell edge
where pd enters; 2:1 for a mid-rail trip on the
full-swing pd. pdb loads 8 NAND gates of 2u and
70 um of route, ~30 fF: under 1 ns, far inside the
power-up and test-mode timing. Static: no current
with pd at either rail.} -440 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 0 0 0 {name=MN0 l=0.13u w=100u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 230 0 0 1 {name=l5 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 0 2 0 {name=MP0 l=0.13u w=100u ng=20 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 330 0 0 0 {name=l6 lab=vdd}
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
C {capa.sym} 300 -130 0 0 {name=Cw1 m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 300 -100 0 0 {name=l7 lab=vss}
T {20 um} 315 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 -110 0 0 {name=MPD0 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 -110 0 1 {name=MPS0 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 60 0 1 {name=MNS0 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 150 0 1 {name=MND0 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 580 -110 580 -140 {lab=vdd}
N 760 -110 760 -140 {lab=vdd}
N 580 -140 670 -140 {lab=vdd}
N 670 -140 760 -140 {lab=vdd}
N 670 -140 670 -170 {lab=vdd}
C {lab_pin.sym} 670 -170 0 1 {name=l8 lab=vdd}
N 540 -110 510 -110 {lab=pdb}
C {lab_pin.sym} 510 -110 0 0 {name=l9 lab=pdb}
N 800 -240 800 -110 {lab=s0}
N 800 -110 800 60 {lab=s0}
N 760 -80 760 0 {lab=enb0}
N 760 0 760 30 {lab=enb0}
N 580 -80 580 0 {lab=enb0}
N 480 0 540 0 {lab=enb0}
N 540 0 580 0 {lab=enb0}
N 580 0 760 0 {lab=enb0}
N 760 0 920 0 {lab=enb0}
C {lab_wire.sym} 660 0 0 0 {name=lwb0 lab=enb0}
N 760 60 660 60 {lab=vss}
C {lab_pin.sym} 660 60 0 0 {name=l10 lab=vss}
N 760 90 760 120 {lab=nx0}
N 760 150 760 180 {lab=vss}
N 760 180 760 210 {lab=vss}
C {lab_pin.sym} 760 210 0 1 {name=l11 lab=vss}
N 800 150 830 150 {lab=pdb}
C {lab_pin.sym} 830 150 0 1 {name=l12 lab=pdb}
C {capa.sym} 540 30 0 0 {name=Cw9 m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 540 60 0 0 {name=l13 lab=vss}
T {20 um} 555 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 940 -80 0 0 {name=MIP0 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 940 80 0 0 {name=MIN0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 920 -80 920 0 {lab=enb0}
N 920 0 920 80 {lab=enb0}
N 960 -80 960 -110 {lab=vdd}
N 960 -110 960 -140 {lab=vdd}
C {lab_pin.sym} 960 -140 0 1 {name=l14 lab=vdd}
N 960 80 960 110 {lab=vss}
N 960 110 960 140 {lab=vss}
C {lab_pin.sym} 960 140 0 1 {name=l15 lab=vss}
N 960 -50 960 0 {lab=en0}
N 960 0 960 50 {lab=en0}
N 960 0 1080 0 {lab=en0}
N 1080 0 1080 240 {lab=en0}
N 1080 240 500 240 {lab=en0}
N 500 240 40 240 {lab=en0}
N 40 240 40 0 {lab=en0}
N 40 0 80 0 {lab=en0}
C {lab_wire.sym} 700 240 0 0 {name=lwn0 lab=en0}
C {capa.sym} 500 270 0 0 {name=Cw5 m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 500 300 0 0 {name=l16 lab=vss}
T {20 um} 515 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 0 0 0 {name=MN1 l=0.13u w=100u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1430 0 0 1 {name=l17 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1660 0 2 0 {name=MP1 l=0.13u w=100u ng=20 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1530 0 0 0 {name=l18 lab=vdd}
N 1320 -30 1320 -60 {lab=a1}
N 1320 -60 1430 -60 {lab=a1}
N 1430 -60 1640 -60 {lab=a1}
N 1640 -60 1640 -30 {lab=a1}
N 1430 -60 1430 -160 {lab=a1}
N 1430 -160 1430 -240 {lab=a1}
N 1430 -160 1500 -160 {lab=a1}
N 1320 30 1320 60 {lab=tp}
N 1320 60 1430 60 {lab=tp}
N 1430 60 1640 60 {lab=tp}
N 1640 60 1640 30 {lab=tp}
N 1430 60 1430 320 {lab=tp}
N 1320 0 1430 0 {lab=vss}
N 1640 0 1530 0 {lab=vdd}
C {capa.sym} 1500 -130 0 0 {name=Cw2 m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 1500 -100 0 0 {name=l19 lab=vss}
T {20 um} 1515 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1760 -110 0 0 {name=MPD1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1980 -110 0 1 {name=MPS1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1980 60 0 1 {name=MNS1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1980 150 0 1 {name=MND1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1780 -110 1780 -140 {lab=vdd}
N 1960 -110 1960 -140 {lab=vdd}
N 1780 -140 1870 -140 {lab=vdd}
N 1870 -140 1960 -140 {lab=vdd}
N 1870 -140 1870 -170 {lab=vdd}
C {lab_pin.sym} 1870 -170 0 1 {name=l20 lab=vdd}
N 1740 -110 1710 -110 {lab=pdb}
C {lab_pin.sym} 1710 -110 0 0 {name=l21 lab=pdb}
N 2000 -240 2000 -110 {lab=s1}
N 2000 -110 2000 60 {lab=s1}
N 1960 -80 1960 0 {lab=enb1}
N 1960 0 1960 30 {lab=enb1}
N 1780 -80 1780 0 {lab=enb1}
N 1680 0 1740 0 {lab=enb1}
N 1740 0 1780 0 {lab=enb1}
N 1780 0 1960 0 {lab=enb1}
N 1960 0 2120 0 {lab=enb1}
C {lab_wire.sym} 1860 0 0 0 {name=lwb1 lab=enb1}
N 1960 60 1860 60 {lab=vss}
C {lab_pin.sym} 1860 60 0 0 {name=l22 lab=vss}
N 1960 90 1960 120 {lab=nx1}
N 1960 150 1960 180 {lab=vss}
N 1960 180 1960 210 {lab=vss}
C {lab_pin.sym} 1960 210 0 1 {name=l23 lab=vss}
N 2000 150 2030 150 {lab=pdb}
C {lab_pin.sym} 2030 150 0 1 {name=l24 lab=pdb}
C {capa.sym} 1740 30 0 0 {name=Cw10 m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 1740 60 0 0 {name=l25 lab=vss}
T {20 um} 1755 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2140 -80 0 0 {name=MIP1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2140 80 0 0 {name=MIN1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2120 -80 2120 0 {lab=enb1}
N 2120 0 2120 80 {lab=enb1}
N 2160 -80 2160 -110 {lab=vdd}
N 2160 -110 2160 -140 {lab=vdd}
C {lab_pin.sym} 2160 -140 0 1 {name=l26 lab=vdd}
N 2160 80 2160 110 {lab=vss}
N 2160 110 2160 140 {lab=vss}
C {lab_pin.sym} 2160 140 0 1 {name=l27 lab=vss}
N 2160 -50 2160 0 {lab=en1}
N 2160 0 2160 50 {lab=en1}
N 2160 0 2280 0 {lab=en1}
N 2280 0 2280 240 {lab=en1}
N 2280 240 1700 240 {lab=en1}
N 1700 240 1240 240 {lab=en1}
N 1240 240 1240 0 {lab=en1}
N 1240 0 1280 0 {lab=en1}
C {lab_wire.sym} 1900 240 0 0 {name=lwn1 lab=en1}
C {capa.sym} 1700 270 0 0 {name=Cw6 m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 1700 300 0 0 {name=l28 lab=vss}
T {20 um} 1715 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 0 0 0 {name=MN2 l=0.13u w=100u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2630 0 0 1 {name=l29 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2860 0 2 0 {name=MP2 l=0.13u w=100u ng=20 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2730 0 0 0 {name=l30 lab=vdd}
N 2520 -30 2520 -60 {lab=a2}
N 2520 -60 2630 -60 {lab=a2}
N 2630 -60 2840 -60 {lab=a2}
N 2840 -60 2840 -30 {lab=a2}
N 2630 -60 2630 -160 {lab=a2}
N 2630 -160 2630 -240 {lab=a2}
N 2630 -160 2700 -160 {lab=a2}
N 2520 30 2520 60 {lab=tp}
N 2520 60 2630 60 {lab=tp}
N 2630 60 2840 60 {lab=tp}
N 2840 60 2840 30 {lab=tp}
N 2630 60 2630 320 {lab=tp}
N 2520 0 2630 0 {lab=vss}
N 2840 0 2730 0 {lab=vdd}
C {capa.sym} 2700 -130 0 0 {name=Cw3 m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 2700 -100 0 0 {name=l31 lab=vss}
T {20 um} 2715 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2960 -110 0 0 {name=MPD2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3180 -110 0 1 {name=MPS2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3180 60 0 1 {name=MNS2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3180 150 0 1 {name=MND2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2980 -110 2980 -140 {lab=vdd}
N 3160 -110 3160 -140 {lab=vdd}
N 2980 -140 3070 -140 {lab=vdd}
N 3070 -140 3160 -140 {lab=vdd}
N 3070 -140 3070 -170 {lab=vdd}
C {lab_pin.sym} 3070 -170 0 1 {name=l32 lab=vdd}
N 2940 -110 2910 -110 {lab=pdb}
C {lab_pin.sym} 2910 -110 0 0 {name=l33 lab=pdb}
N 3200 -240 3200 -110 {lab=s2}
N 3200 -110 3200 60 {lab=s2}
N 3160 -80 3160 0 {lab=enb2}
N 3160 0 3160 30 {lab=enb2}
N 2980 -80 2980 0 {lab=enb2}
N 2880 0 2940 0 {lab=enb2}
N 2940 0 2980 0 {lab=enb2}
N 2980 0 3160 0 {lab=enb2}
N 3160 0 3320 0 {lab=enb2}
C {lab_wire.sym} 3060 0 0 0 {name=lwb2 lab=enb2}
N 3160 60 3060 60 {lab=vss}
C {lab_pin.sym} 3060 60 0 0 {name=l34 lab=vss}
N 3160 90 3160 120 {lab=nx2}
N 3160 150 3160 180 {lab=vss}
N 3160 180 3160 210 {lab=vss}
C {lab_pin.sym} 3160 210 0 1 {name=l35 lab=vss}
N 3200 150 3230 150 {lab=pdb}
C {lab_pin.sym} 3230 150 0 1 {name=l36 lab=pdb}
C {capa.sym} 2940 30 0 0 {name=Cw11 m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 2940 60 0 0 {name=l37 lab=vss}
T {20 um} 2955 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3340 -80 0 0 {name=MIP2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3340 80 0 0 {name=MIN2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 3320 -80 3320 0 {lab=enb2}
N 3320 0 3320 80 {lab=enb2}
N 3360 -80 3360 -110 {lab=vdd}
N 3360 -110 3360 -140 {lab=vdd}
C {lab_pin.sym} 3360 -140 0 1 {name=l38 lab=vdd}
N 3360 80 3360 110 {lab=vss}
N 3360 110 3360 140 {lab=vss}
C {lab_pin.sym} 3360 140 0 1 {name=l39 lab=vss}
N 3360 -50 3360 0 {lab=en2}
N 3360 0 3360 50 {lab=en2}
N 3360 0 3480 0 {lab=en2}
N 3480 0 3480 240 {lab=en2}
N 3480 240 2900 240 {lab=en2}
N 2900 240 2440 240 {lab=en2}
N 2440 240 2440 0 {lab=en2}
N 2440 0 2480 0 {lab=en2}
C {lab_wire.sym} 3100 240 0 0 {name=lwn2 lab=en2}
C {capa.sym} 2900 270 0 0 {name=Cw7 m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 2900 300 0 0 {name=l40 lab=vss}
T {20 um} 2915 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3700 0 0 0 {name=MN3 l=0.13u w=100u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3830 0 0 1 {name=l41 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 4060 0 2 0 {name=MP3 l=0.13u w=100u ng=20 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3930 0 0 0 {name=l42 lab=vdd}
N 3720 -30 3720 -60 {lab=a3}
N 3720 -60 3830 -60 {lab=a3}
N 3830 -60 4040 -60 {lab=a3}
N 4040 -60 4040 -30 {lab=a3}
N 3830 -60 3830 -160 {lab=a3}
N 3830 -160 3830 -240 {lab=a3}
N 3830 -160 3900 -160 {lab=a3}
N 3720 30 3720 60 {lab=tp}
N 3720 60 3830 60 {lab=tp}
N 3830 60 4040 60 {lab=tp}
N 4040 60 4040 30 {lab=tp}
N 3830 60 3830 320 {lab=tp}
N 3720 0 3830 0 {lab=vss}
N 4040 0 3930 0 {lab=vdd}
C {capa.sym} 3900 -130 0 0 {name=Cw4 m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 3900 -100 0 0 {name=l43 lab=vss}
T {20 um} 3915 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4160 -110 0 0 {name=MPD3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 4380 -110 0 1 {name=MPS3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 4380 60 0 1 {name=MNS3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 4380 150 0 1 {name=MND3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 4180 -110 4180 -140 {lab=vdd}
N 4360 -110 4360 -140 {lab=vdd}
N 4180 -140 4270 -140 {lab=vdd}
N 4270 -140 4360 -140 {lab=vdd}
N 4270 -140 4270 -170 {lab=vdd}
C {lab_pin.sym} 4270 -170 0 1 {name=l44 lab=vdd}
N 4140 -110 4110 -110 {lab=pdb}
C {lab_pin.sym} 4110 -110 0 0 {name=l45 lab=pdb}
N 4400 -240 4400 -110 {lab=s3}
N 4400 -110 4400 60 {lab=s3}
N 4360 -80 4360 0 {lab=enb3}
N 4360 0 4360 30 {lab=enb3}
N 4180 -80 4180 0 {lab=enb3}
N 4080 0 4140 0 {lab=enb3}
N 4140 0 4180 0 {lab=enb3}
N 4180 0 4360 0 {lab=enb3}
N 4360 0 4520 0 {lab=enb3}
C {lab_wire.sym} 4260 0 0 0 {name=lwb3 lab=enb3}
N 4360 60 4260 60 {lab=vss}
C {lab_pin.sym} 4260 60 0 0 {name=l46 lab=vss}
N 4360 90 4360 120 {lab=nx3}
N 4360 150 4360 180 {lab=vss}
N 4360 180 4360 210 {lab=vss}
C {lab_pin.sym} 4360 210 0 1 {name=l47 lab=vss}
N 4400 150 4430 150 {lab=pdb}
C {lab_pin.sym} 4430 150 0 1 {name=l48 lab=pdb}
C {capa.sym} 4140 30 0 0 {name=Cw12 m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 4140 60 0 0 {name=l49 lab=vss}
T {20 um} 4155 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4540 -80 0 0 {name=MIP3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 4540 80 0 0 {name=MIN3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 4520 -80 4520 0 {lab=enb3}
N 4520 0 4520 80 {lab=enb3}
N 4560 -80 4560 -110 {lab=vdd}
N 4560 -110 4560 -140 {lab=vdd}
C {lab_pin.sym} 4560 -140 0 1 {name=l50 lab=vdd}
N 4560 80 4560 110 {lab=vss}
N 4560 110 4560 140 {lab=vss}
C {lab_pin.sym} 4560 140 0 1 {name=l51 lab=vss}
N 4560 -50 4560 0 {lab=en3}
N 4560 0 4560 50 {lab=en3}
N 4560 0 4680 0 {lab=en3}
N 4680 0 4680 240 {lab=en3}
N 4680 240 4100 240 {lab=en3}
N 4100 240 3640 240 {lab=en3}
N 3640 240 3640 0 {lab=en3}
N 3640 0 3680 0 {lab=en3}
C {lab_wire.sym} 4300 240 0 0 {name=lwn3 lab=en3}
C {capa.sym} 4100 270 0 0 {name=Cw8 m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 4100 300 0 0 {name=l52 lab=vss}
T {20 um} 4115 290 0 0 0.2 0.2 {}
N 230 320 1430 320 {lab=tp}
N 1430 320 2630 320 {lab=tp}
N 2630 320 3830 320 {lab=tp}
N 3830 320 3900 320 {lab=tp}
N 3900 320 4780 320 {lab=tp}
C {capa.sym} 3900 350 0 0 {name=Cw13 m=1 value=7f footprint=1206 device="wire load"}
C {lab_pin.sym} 3900 380 0 0 {name=l53 lab=vss}
T {70 um} 3915 370 0 0 0.2 0.2 {}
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
T {MPS0 (gate s0), MPD0 (gate pdb), NAND pmos 2u each, L 0.13u,
in parallel: either alone holds enb at vdd (TG pmos open),
with no static current, whenever s0 is low or pd high.
MNS0 (s0), MND0 (pdb), NAND nmos 2u each in series: the stack
pulls as one 1u device; it closes the TG pmos (gate ~0.15 pF)
0.25 ns after pd falls (tt). Small: the mux is static, it
switches a few times a test.} 440 -420 0 0 0.2 0.2 {}
T {MIP0, inverter pmos 2u, L 0.13u: raises en,
closing the TG nmos (gate ~0.15 pF) 0.56 ns
after pd falls (tt).
MIN0, nmos 1u: half, a mid-rail trip; holds
en at vss (TG nmos open) with no static current.} 860 -420 0 0 0.2 0.2 {}
T {TG 1 and its NAND2 and inverter (a1 = det_out.dout): sized as
slice 0, for the same reasons: the inputs share the 0.2-0.9 V
range and the same tester load.} 1240 -420 0 0 0.2 0.2 {}
T {TG 2 and its NAND2 and inverter (a2 = vbcg): sized as
slice 0, for the same reasons: the inputs share the 0.2-0.9 V
range and the same tester load.} 2440 -420 0 0 0.2 0.2 {}
T {TG 3 and its NAND2 and inverter (a3 = vbn): sized as
slice 0, for the same reasons: the inputs share the 0.2-0.9 V
range and the same tester load.} 3640 -420 0 0 0.2 0.2 {}
T {Wire loads Cw1-Cw14, estimated (docs/layout.md, "Wire loads of the schematic cells and the top level"): 0.1 fF per um of route, lengths in a cell of about
70 x 30 um (four slices side by side, each a gate of 20 fingers of 5 um in n and p and its logic). a<i>: cell edge to the gate's n and p drains; enb<i>: NAND
to the TG pmos gate and the inverter; en<i>: inverter to the TG nmos gate; tp runs across the four gates; pdb runs from the pd inverter at the cell edge across
the four slices. s<i> and pd enter beside the gates they drive (under 5 um, none). Each Cw sits at the net it loads, with its route length beside it. They stay
until lna_mux is drawn.} -440 440 0 0 0.2 0.2 {}
