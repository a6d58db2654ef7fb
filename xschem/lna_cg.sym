v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -60 60 -60 {}
L 4 60 -60 60 60 {}
L 4 60 60 -60 60 {}
L 4 -60 60 -60 -60 {}
L 4 -80 -40 -60 -40 {}
L 4 60 -40 80 -40 {}
L 4 -80 0 -60 0 {}
L 4 0 -80 0 -60 {}
L 4 0 60 0 80 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=rfin dir=inout}
B 5 77.5 -42.5 82.5 -37.5 {name=d dir=out}
B 5 -82.5 -2.5 -77.5 2.5 {name=vbcg dir=in}
B 5 -2.5 -82.5 2.5 -77.5 {name=vdd dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=vss dir=inout}
T {@symname} -40 10 0 0 0.25 0.25 {}
T {@name} -40 -80 0 0 0.2 0.2 {}
T {rfin} -55 -50 0 0 0.15 0.15 {}
T {d} 45 -50 0 0 0.15 0.15 {}
T {vbcg} -55 -10 0 0 0.15 0.15 {}
T {vdd} 5 -58 0 0 0.15 0.15 {}
T {vss} 5 45 0 0 0.15 0.15 {}
