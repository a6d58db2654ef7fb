v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -140 80 -140 {}
L 4 80 -140 80 170 {}
L 4 80 170 -80 170 {}
L 4 -80 170 -80 -140 {}
T {@symname} -40 -20 0 0 0.3 0.3 {}
T {@name} -40 -160 0 0 0.2 0.2 {}
L 7 -100 -120 -80 -120 {}
T {a0} -75 -126 0 0 0.2 0.2 {}
B 5 -102.5 -122.5 -97.5 -117.5 {name=a0 dir=in}
L 7 -100 -90 -80 -90 {}
T {a1} -75 -96 0 0 0.2 0.2 {}
B 5 -102.5 -92.5 -97.5 -87.5 {name=a1 dir=in}
L 7 -100 -60 -80 -60 {}
T {a2} -75 -66 0 0 0.2 0.2 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=a2 dir=in}
L 7 -100 -30 -80 -30 {}
T {a3} -75 -36 0 0 0.2 0.2 {}
B 5 -102.5 -32.5 -97.5 -27.5 {name=a3 dir=in}
L 7 -100 30 -80 30 {}
T {s0} -75 24 0 0 0.2 0.2 {}
B 5 -102.5 27.5 -97.5 32.5 {name=s0 dir=in}
L 7 -100 60 -80 60 {}
T {s1} -75 54 0 0 0.2 0.2 {}
B 5 -102.5 57.5 -97.5 62.5 {name=s1 dir=in}
L 7 -100 90 -80 90 {}
T {s2} -75 84 0 0 0.2 0.2 {}
B 5 -102.5 87.5 -97.5 92.5 {name=s2 dir=in}
L 7 -100 120 -80 120 {}
T {s3} -75 114 0 0 0.2 0.2 {}
B 5 -102.5 117.5 -97.5 122.5 {name=s3 dir=in}
L 7 -100 150 -80 150 {}
T {pd} -75 144 0 0 0.2 0.2 {}
B 5 -102.5 147.5 -97.5 152.5 {name=pd dir=in}
L 7 80 0 100 0 {}
T {tp} 75 -6 0 1 0.2 0.2 {}
B 5 97.5 -2.5 102.5 2.5 {name=tp dir=out}
L 7 0 -140 0 -160 {}
T {vdd} 5 -138 0 0 0.2 0.2 {}
B 5 -2.5 -162.5 2.5 -157.5 {name=vdd dir=inout}
L 7 0 170 0 190 {}
T {vss} 5 156 0 0 0.2 0.2 {}
B 5 -2.5 187.5 2.5 192.5 {name=vss dir=inout}
