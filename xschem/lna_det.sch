v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {lna_det: square-law envelope detector, one cell used twice (rfin and rfout), off when vbd = 0.
vbd = Vgs of a diode-connected replica of Md at 0.75 uA per square (0.33 V tt, 0.42 V ss_cold),
from a source of <= 1 kOhm (Mt and Rg kick it at each level change). dout falls by k*I''*a^2/4 * Reff * 0.84 with tone amplitude a at rf.} -360 -660 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 40 70 0 0 {name=Cd model=cap_cmim w=8.5e-6 l=8.5e-6 m=1 spiceprefix=X}
T {Cd 8.5x8.5 um (108 fF): about 3.5x the gate,
so k = Cd/(Cd+Cg) = 0.78 and rf sees ~24 fF} -340 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 200 150 2 0 {name=Rg model=rppd w=0.5e-6 l=50e-6 m=1 b=0 body=vss spiceprefix=X value=25.5k}
T {Rg ~ 26 kOhm: omega*Rg*(Cd+Cg) > 50 at 2.4 GHz
(no loss of k); Rg*C = 4 ns settles the gate} -340 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 100 0 0 {name=Md l=0.5u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
T {Md 8/0.5 um at 12 uA (0.75 uA/sq,
set by vbd): Vov_eff = 2Id/gm ~ 85 mV
at ff_cold, square law within 0.2 dB} 440 195 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 -150 0 1 {name=Mc l=0.3u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
T {Mc cascode, copy of Mcb: holds Md at the
Vds of Mr (currents track) and lifts Md ro
out of the load} -340 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 100 0 0 {name=Mr l=0.5u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
T {Mr replica of Md with no RF: its current,
mirrored by 6/8, cancels most of Md
quiescent current} 920 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -150 0 0 {name=Mcb l=0.3u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
T {Mcb diode: sets the cascode gate one
Vgs above Vds of Mr (~0.15 V at ss_cold)} 960 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -400 0 0 {name=Mp1 l=1u w=32u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
T {Mp1 8 fingers of 4/1 um: wide so Vsg is low
and y stays high at 1.08 V; L = 1 um for ro and
matching. Fingers (ng), not m= copies, so that
Mp1 and Mp2 are two devices as drawn, each with
its own mismatch draw} 930 -440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 -400 0 1 {name=Mp2 l=1u w=24u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
T {Mp2 6 fingers of 4/1 um: alpha = 6/8 of Mr current,
so Rl carries ~3 uA (~0.35 V): Mp2 keeps ~0.25 V
above its Vdsat for the mismatch offset at x (~60 mV
sigma at ss_cold). At 7/8 the drop was ~0.2 V and 4
in 30 samples drove Mp2 to triode, cutting Rl || ro
and the conversion by up to 1.98 dB against the
other detector (detpair bench)} -340 -330 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 160 -400 0 0 {name=Rl model=rppd w=0.5e-6 l=220e-6 m=1 b=0 body=vss spiceprefix=X value=112k}
T {Rl ~ 112 kOhm: Reff = Rl || ro(Mp2) gives
din2-din1 > 1 mV at ss_hot; drop ~0.35 V
at 3 uA; tau(x) ~ 6 ns} -340 -440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 -150 0 0 {name=Mf l=0.13u w=60u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
T {Mf follower 60/0.13 um at 60 uA: Rout = 1/(gm+gmb)
~ 0.5 kOhm (F9); weak inversion, so its Vgs is ~40 mV
less than at 20 um and dout stays above Mt's Vdsat
with x ~0.35 V under vdd (F6: dout at 0.1-0.45 V
over corners and mismatch)} 1340 -330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 100 0 0 {name=Mt l=0.5u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
T {Mt 40/0.5 um at 0.75 uA/sq: 60 uA sink
from vbd (a local mirror leaked 60 nA
when off); off when vbd = 0} 1460 80 0 0 0.2 0.2 {}
T {Wire loads Cw1-Cw8, estimated (docs/layout.md, "Wire loads of the schematic cells and the top level"): 0.1 fF per um of route,
lengths in a cell of about 50 x 40 um (Cd 9.7 um square, Rl folded into ~28 x 10 um, Mt and the PMOS mirror the widest rows).
Each Cw sits at the net it loads, with its route length beside it. They stay until lna_det is drawn; its extraction then takes over.} -360 300 0 0 0.2 0.2 {}
C {capa.sym} -200 70 0 0 {name=Cw1 m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} -200 100 0 0 {name=lw1b sig_type=std_logic lab=vss}
T {10 um} -185 90 0 0 0.2 0.2 {}
C {capa.sym} 300 130 0 0 {name=Cw2 m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} 300 160 0 0 {name=lw2b sig_type=std_logic lab=vss}
T {10 um} 315 150 0 0 0.2 0.2 {}
C {capa.sym} 1100 210 0 0 {name=Cw3 m=1 value=5f footprint=1206 device="wire load"}
T {50 um} 1115 230 0 0 0.2 0.2 {}
C {capa.sym} 520 -10 0 0 {name=Cw4 m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} 520 20 0 0 {name=lw4b sig_type=std_logic lab=vss}
T {10 um} 535 10 0 0 0.2 0.2 {}
C {capa.sym} 920 -10 0 0 {name=Cw5 m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} 920 20 0 0 {name=lw5b sig_type=std_logic lab=vss}
T {10 um} 935 10 0 0 0.2 0.2 {}
C {capa.sym} 600 -370 0 0 {name=Cw6 m=1 value=4f footprint=1206 device="wire load"}
C {lab_pin.sym} 600 -340 0 0 {name=lw6b sig_type=std_logic lab=vss}
T {40 um} 615 -350 0 0 0.2 0.2 {}
C {capa.sym} 1120 -270 0 0 {name=Cw7 m=1 value=4f footprint=1206 device="wire load"}
C {lab_pin.sym} 1120 -240 0 0 {name=lw7b sig_type=std_logic lab=vss}
T {40 um} 1135 -250 0 0 0.2 0.2 {}
C {capa.sym} 1420 30 0 0 {name=Cw8 m=1 value=2f footprint=1206 device="wire load"}
T {20 um} 1435 50 0 0 0.2 0.2 {}
C {ipin.sym} -360 40 0 0 {name=p1 lab=rf}
C {ipin.sym} -360 180 0 0 {name=p2 lab=vbd}
C {opin.sym} 1560 0 0 0 {name=p3 lab=dout}
C {iopin.sym} -360 -460 2 0 {name=p4 lab=vdd}
C {iopin.sym} -360 260 2 0 {name=p5 lab=vss}
C {lab_pin.sym} 300 -150 0 0 {name=l1 sig_type=std_logic lab=vss}
C {lab_pin.sym} 940 -150 0 1 {name=l2 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1440 -150 0 1 {name=l3 sig_type=std_logic lab=vss}
C {lab_wire.sym} 140 100 0 0 {name=l4 sig_type=std_logic lab=g}
C {lab_wire.sym} 420 -40 0 0 {name=l5 sig_type=std_logic lab=m}
C {lab_wire.sym} 820 -40 0 0 {name=l6 sig_type=std_logic lab=r}
C {lab_wire.sym} 700 -400 0 0 {name=l7 sig_type=std_logic lab=y}
C {lab_wire.sym} 700 -300 0 0 {name=l8 sig_type=std_logic lab=x}
N -360 -460 160 -460 {lab=vdd}
N 160 -460 420 -460 {lab=vdd}
N 420 -460 820 -460 {lab=vdd}
N 820 -460 1320 -460 {lab=vdd}
N -360 260 420 260 {lab=vss}
N 420 260 820 260 {lab=vss}
N 820 260 1100 260 {lab=vss}
N 1100 260 1320 260 {lab=vss}
N 1320 260 1420 260 {lab=vss}
N -360 180 200 180 {lab=vbd}
N 200 180 780 180 {lab=vbd}
N 780 180 1100 180 {lab=vbd}
N 1100 180 1280 180 {lab=vbd}
N -360 40 -200 40 {lab=rf}
N -200 40 40 40 {lab=rf}
N 40 100 200 100 {lab=g}
N 200 100 300 100 {lab=g}
N 300 100 380 100 {lab=g}
N 200 120 200 100 {lab=g}
N 160 -460 160 -430 {lab=vdd}
N 160 -370 160 -300 {lab=x}
N 160 -300 420 -300 {lab=x}
N 420 -400 420 -430 {lab=vdd}
N 420 -430 420 -460 {lab=vdd}
N 420 -370 420 -300 {lab=x}
N 420 -300 420 -180 {lab=x}
N 420 -150 300 -150 {lab=vss}
N 420 -120 420 -40 {lab=m}
N 420 -40 420 70 {lab=m}
N 420 -40 520 -40 {lab=m}
N 420 100 420 130 {lab=vss}
N 420 130 420 260 {lab=vss}
N 460 -400 600 -400 {lab=y}
N 600 -400 740 -400 {lab=y}
N 740 -400 780 -400 {lab=y}
N 740 -400 740 -340 {lab=y}
N 740 -340 820 -340 {lab=y}
N 820 -400 820 -430 {lab=vdd}
N 820 -430 820 -460 {lab=vdd}
N 820 -370 820 -340 {lab=y}
N 820 -340 820 -210 {lab=y}
N 820 -210 820 -180 {lab=y}
N 460 -150 740 -150 {lab=y}
N 740 -150 780 -150 {lab=y}
N 740 -150 740 -210 {lab=y}
N 740 -210 820 -210 {lab=y}
N 820 -150 940 -150 {lab=vss}
N 820 -120 820 -40 {lab=r}
N 820 -40 820 70 {lab=r}
N 820 -40 920 -40 {lab=r}
N 780 100 780 180 {lab=vbd}
N 820 100 820 130 {lab=vss}
N 820 130 820 260 {lab=vss}
N 420 -300 1120 -300 {lab=x}
N 1120 -300 1240 -300 {lab=x}
N 1240 -300 1240 -150 {lab=x}
N 1240 -150 1280 -150 {lab=x}
N 1320 -180 1320 -460 {lab=vdd}
N 1320 -150 1440 -150 {lab=vss}
N 1320 -120 1320 0 {lab=dout}
N 1320 0 1320 70 {lab=dout}
N 1320 0 1420 0 {lab=dout}
N 1420 0 1560 0 {lab=dout}
N 1280 100 1280 180 {lab=vbd}
N 1320 100 1320 130 {lab=vss}
N 1320 130 1320 260 {lab=vss}
N 1420 60 1420 260 {lab=vss}
N 1100 240 1100 260 {lab=vss}
