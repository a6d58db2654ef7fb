v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -100 80 -100 {}
L 4 80 -100 80 100 {}
L 4 80 100 -80 100 {}
L 4 -80 100 -80 -100 {}
L 4 -100 -80 -80 -80 {}
L 4 -100 -40 -80 -40 {}
L 4 80 -80 100 -80 {}
L 4 80 -40 100 -40 {}
L 4 -100 0 -80 0 {}
L 4 -100 20 -80 20 {}
L 4 -100 40 -80 40 {}
L 4 -100 60 -80 60 {}
L 4 0 -120 0 -100 {}
L 4 0 100 0 120 {}
B 5 -102.5 -82.5 -97.5 -77.5 {name=rfin dir=inout}
B 5 -102.5 -42.5 -97.5 -37.5 {name=d dir=in}
B 5 97.5 -82.5 102.5 -77.5 {name=out dir=out}
B 5 97.5 -42.5 102.5 -37.5 {name=lx dir=inout}
B 5 -102.5 -2.5 -97.5 2.5 {name=vbn dir=in}
B 5 -102.5 17.5 -97.5 22.5 {name=vbnc dir=in}
B 5 -102.5 37.5 -97.5 42.5 {name=vbpc dir=in}
B 5 -102.5 57.5 -97.5 62.5 {name=vbc dir=in}
B 5 -2.5 -122.5 2.5 -117.5 {name=vdd dir=inout}
B 5 -2.5 117.5 2.5 122.5 {name=vss dir=inout}
T {@symname} -40 70 0 0 0.25 0.25 {}
T {@name} -40 -120 0 0 0.2 0.2 {}
T {rfin} -75 -90 0 0 0.15 0.15 {}
T {d} -75 -50 0 0 0.15 0.15 {}
T {out} 50 -90 0 0 0.15 0.15 {}
T {lx} 55 -50 0 0 0.15 0.15 {}
T {vbn} -75 -10 0 0 0.15 0.15 {}
T {vbnc} -75 10 0 0 0.15 0.15 {}
T {vbpc} -75 30 0 0 0.15 0.15 {}
T {vbc} -75 50 0 0 0.15 0.15 {}
T {vdd} 5 -98 0 0 0.15 0.15 {}
T {vss} 5 85 0 0 0.15 0.15 {}
