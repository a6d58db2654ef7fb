v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {lna_det: square-law envelope detector, one cell used twice (rfin and rfout), off when vbd = 0.
vbd = Vgs of a diode-connected replica of Md at 0.75 uA per square (0.33 V tt, 0.42 V ss_cold),
from a source of <= 1 kOhm (Mt and Rg kick it at each level change). dout falls by k*I''*a^2/4 * Reff * 0.84 with tone amplitude a at rf.} -100 -700 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=Cd model=cap_cmim w=8.5e-6 l=8.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l1 sig_type=std_logic lab=rf}
C {lab_pin.sym} 0 30 0 0 {name=l2 sig_type=std_logic lab=g}
T {Cd 8.5x8.5 um (108 fF): about 3.5x the gate, so k = Cd/(Cd+Cg) = 0.78 and rf sees ~24 fF} 60 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 200 0 0 {name=Rg model=rppd w=0.5e-6 l=50e-6 m=1 b=0 body=vss spiceprefix=X}
C {lab_pin.sym} 0 170 0 0 {name=l3 sig_type=std_logic lab=vbd}
C {lab_pin.sym} 0 230 0 0 {name=l4 sig_type=std_logic lab=g}
T {Rg 26 kOhm: omega*Rg*(Cd+Cg) > 50 at 2.4 GHz (no loss of k); Rg*C = 4 ns settles the gate} 60 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=Md l=0.5u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 0 0 0 {name=l8 sig_type=std_logic lab=vss}
T {Md 8/0.5 um at 12 uA (0.75 uA/sq, set by vbd): Vov_eff = 2Id/gm ~ 85 mV at ff_cold, square law within 0.2 dB} 360 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -200 0 0 {name=Mc l=0.3u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -170 0 0 {name=l11 sig_type=std_logic lab=m}
C {lab_pin.sym} 320 -200 0 0 {name=l12 sig_type=std_logic lab=vss}
T {Mc cascode, copy of Mcb: holds Md at the Vds of Mr (currents track) and lifts Md ro out of the load} 360 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 0 0 0 {name=Mr l=0.5u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 680 0 0 1 {name=l14 sig_type=std_logic lab=vbd}
C {lab_pin.sym} 720 0 0 0 {name=l16 sig_type=std_logic lab=vss}
T {Mr replica of Md with no RF: its current, mirrored by 7/8, cancels most of Md quiescent current} 760 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -200 0 0 {name=Mcb l=0.3u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 -170 0 0 {name=l19 sig_type=std_logic lab=r}
C {lab_pin.sym} 720 -200 0 0 {name=l20 sig_type=std_logic lab=vss}
T {Mcb diode: sets the cascode gate one Vgs above Vds of Mr (~0.15 V at ss_cold)} 760 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -450 0 0 {name=Mp1 l=1u w=32u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 680 -450 0 1 {name=l22 sig_type=std_logic lab=y}
T {Mp1 8 fingers of 4/1 um: wide so Vsg is low and y stays high at 1.08 V; L = 1 um for ro and matching.
Fingers (ng), not m= copies, so that Mp1 and Mp2 are two devices as drawn, each with its own mismatch draw} 760 -410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -450 0 0 {name=Mp2 l=1u w=24u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 -450 0 1 {name=l26 sig_type=std_logic lab=y}
T {Mp2 6 fingers of 4/1 um: alpha = 6/8 of Mr current, so Rl carries ~3 uA (~0.35 V): Mp2 keeps ~0.25 V above its Vdsat
for the mismatch offset at x (~60 mV sigma at ss_cold). At 7/8 the drop was ~0.2 V and 4 in 30 samples drove Mp2
to triode, cutting Rl || ro and the conversion by up to 1.98 dB against the other detector (detpair bench)} 360 -410 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 100 -450 0 0 {name=Rl model=rppd w=0.5e-6 l=220e-6 m=1 b=0 body=vss spiceprefix=X}
C {lab_pin.sym} 100 -480 0 0 {name=l29 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 100 -420 0 0 {name=l30 sig_type=std_logic lab=x}
T {Rl 115 kOhm: Reff = Rl || ro(Mp2) gives din2-din1 > 1 mV at ss_hot; drop ~0.35 V at 3 uA; tau(x) ~ 6 ns} 160 -410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 -200 0 0 {name=Mf l=0.13u w=60u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 -230 0 0 {name=l31 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1280 -200 0 1 {name=l32 sig_type=std_logic lab=x}
C {lab_pin.sym} 1320 -170 0 0 {name=l33 sig_type=std_logic lab=dout}
C {lab_pin.sym} 1320 -200 0 0 {name=l34 sig_type=std_logic lab=vss}
T {Mf follower 60/0.13 um at 60 uA: Rout = 1/(gm+gmb) ~ 0.5 kOhm (F9); weak inversion, so its Vgs is ~40 mV less
than at 20 um and dout stays above Mt's Vdsat with x ~0.35 V under vdd (F6: dout at 0.1-0.45 V over corners and mismatch)} 1360 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 0 0 0 {name=Mt l=0.5u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 0 0 1 {name=l36 sig_type=std_logic lab=vbd}
C {lab_pin.sym} 1320 0 0 0 {name=l38 sig_type=std_logic lab=vss}
T {Mt 40/0.5 um at 0.75 uA/sq: 60 uA sink from vbd (a local mirror leaked 60 nA when off); off when vbd = 0} 1360 40 0 0 0.2 0.2 {}
T {Estimated wire loads (docs/layout.md, "Wire loads of the schematic cells and the top level"): 0.1 fF per um of route,
lengths in a cell of about 50 x 40 um (Cd 9.7 um square, Rl folded into ~28 x 10 um, Mt and the PMOS mirror the widest rows).
They stay until lna_det is drawn; its extraction then takes over.} -100 620 0 0 0.2 0.2 {}
C {capa.sym} -100 750 0 0 {name=Cw1 m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} -100 720 0 0 {name=lw1a sig_type=std_logic lab=rf}
C {lab_pin.sym} -100 780 0 0 {name=lw1b sig_type=std_logic lab=vss}
T {rf 10 um} -120 800 0 0 0.2 0.2 {}
C {capa.sym} 40 750 0 0 {name=Cw2 m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} 40 720 0 0 {name=lw2a sig_type=std_logic lab=g}
T {g 10 um} 20 800 0 0 0.2 0.2 {}
C {capa.sym} 180 750 0 0 {name=Cw3 m=1 value=5f footprint=1206 device="wire load"}
C {lab_pin.sym} 180 720 0 0 {name=lw3a sig_type=std_logic lab=vbd}
T {vbd 50 um} 160 800 0 0 0.2 0.2 {}
C {capa.sym} 320 750 0 0 {name=Cw4 m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} 320 720 0 0 {name=lw4a sig_type=std_logic lab=m}
T {m 10 um} 300 800 0 0 0.2 0.2 {}
C {capa.sym} 460 750 0 0 {name=Cw5 m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} 460 720 0 0 {name=lw5a sig_type=std_logic lab=r}
T {r 10 um} 440 800 0 0 0.2 0.2 {}
C {capa.sym} 600 750 0 0 {name=Cw6 m=1 value=4f footprint=1206 device="wire load"}
C {lab_pin.sym} 600 720 0 0 {name=lw6a sig_type=std_logic lab=y}
T {y 40 um} 580 800 0 0 0.2 0.2 {}
C {capa.sym} 740 750 0 0 {name=Cw7 m=1 value=4f footprint=1206 device="wire load"}
C {lab_pin.sym} 740 720 0 0 {name=lw7a sig_type=std_logic lab=x}
T {x 40 um} 720 800 0 0 0.2 0.2 {}
C {capa.sym} 880 750 0 0 {name=Cw8 m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 880 720 0 0 {name=lw8a sig_type=std_logic lab=dout}
T {dout 20 um} 860 800 0 0 0.2 0.2 {}
C {ipin.sym} -300 -400 0 0 {name=p1 lab=rf}
C {ipin.sym} -300 -360 0 0 {name=p2 lab=vbd}
C {opin.sym} -300 -320 0 0 {name=p3 lab=dout}
C {iopin.sym} -300 -280 0 0 {name=p4 lab=vdd}
C {iopin.sym} -300 -240 0 0 {name=p5 lab=vss}

N 0 30 280 30 {lab=g}
N 280 30 280 0 {lab=g}
N 320 -170 320 -30 {lab=m}
N -100 780 40 780 {lab=vss}
N 40 780 180 780 {lab=vss}
N 320 0 320 30 {lab=vss}
N 180 780 320 780 {lab=vss}
N 320 780 460 780 {lab=vss}
N 460 780 600 780 {lab=vss}
N 720 0 720 30 {lab=vss}
N 600 780 740 780 {lab=vss}
N 740 780 880 780 {lab=vss}
N 1320 0 1320 30 {lab=vss}
N 100 -420 320 -420 {lab=x}
N 320 -420 320 -230 {lab=x}
N 280 -450 280 -200 {lab=y}
N 680 -450 680 -200 {lab=y}
N 680 -450 680 -420 {lab=y}
N 680 -420 720 -420 {lab=y}
N 680 -200 680 -230 {lab=y}
N 680 -230 720 -230 {lab=y}
N 720 -170 720 -30 {lab=r}
N 100 -480 320 -480 {lab=vdd}
N 320 -480 320 -450 {lab=vdd}
N 320 -480 720 -480 {lab=vdd}
N 720 -480 720 -450 {lab=vdd}
N 1320 -170 1320 -30 {lab=dout}