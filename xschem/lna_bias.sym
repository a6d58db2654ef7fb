v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -160 80 -160 {}
L 4 80 -160 80 160 {}
L 4 80 160 -80 160 {}
L 4 -80 160 -80 -160 {}
B 5 -102.5 -132.5 -97.5 -127.5 {name=iref dir=in}
L 4 -100 -130 -80 -130 {}
T {iref} -75 -138 0 0 0.15 0.15 {}
B 5 97.5 -132.5 102.5 -127.5 {name=vbcg dir=out}
L 4 80 -130 100 -130 {}
T {vbcg} 45 -138 0 0 0.15 0.15 {}
B 5 97.5 -112.5 102.5 -107.5 {name=vbn dir=out}
L 4 80 -110 100 -110 {}
T {vbn} 45 -118 0 0 0.15 0.15 {}
B 5 97.5 -92.5 102.5 -87.5 {name=vbnc dir=out}
L 4 80 -90 100 -90 {}
T {vbnc} 45 -98 0 0 0.15 0.15 {}
B 5 97.5 -72.5 102.5 -67.5 {name=vbpc dir=out}
L 4 80 -70 100 -70 {}
T {vbpc} 45 -78 0 0 0.15 0.15 {}
B 5 97.5 -52.5 102.5 -47.5 {name=vbc dir=out}
L 4 80 -50 100 -50 {}
T {vbc} 45 -58 0 0 0.15 0.15 {}
B 5 97.5 -32.5 102.5 -27.5 {name=vbd dir=out}
L 4 80 -30 100 -30 {}
T {vbd} 45 -38 0 0 0.15 0.15 {}
B 5 -102.5 -92.5 -97.5 -87.5 {name=det_en dir=in}
L 4 -100 -90 -80 -90 {}
T {det_en} -75 -98 0 0 0.15 0.15 {}
B 5 -102.5 -52.5 -97.5 -47.5 {name=pd dir=in}
L 4 -100 -50 -80 -50 {}
T {pd} -75 -58 0 0 0.15 0.15 {}
B 5 -102.5 -12.5 -97.5 -7.5 {name=lp dir=in}
L 4 -100 -10 -80 -10 {}
T {lp} -75 -18 0 0 0.15 0.15 {}
B 5 97.5 -12.5 102.5 -7.5 {name=den dir=out}
L 4 80 -10 100 -10 {}
T {den} 45 -18 0 0 0.15 0.15 {}
B 5 -2.5 -182.5 2.5 -177.5 {name=vdd dir=inout}
L 4 0 -180 0 -160 {}
T {vdd} 5 -158 0 0 0.15 0.15 {}
B 5 -2.5 177.5 2.5 182.5 {name=vss dir=inout}
L 4 0 180 0 160 {}
T {vss} 5 145 0 0 0.15 0.15 {}
T {@symname} -40 130 0 0 0.25 0.25 {}
T {@name} -40 -185 0 0 0.2 0.2 {}
