v {xschem version=3.4.7 file_version=1.2}
G {type=subcircuit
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
T {@symname} -40 -5 0 0 0.3 0.3 {}
T {@name} -40 -80 0 0 0.2 0.2 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=rf dir=in}
L 4 -80 -20 -60 -20 {}
T {rf} -55 -30 0 0 0.2 0.2 {}
B 5 -82.5 17.5 -77.5 22.5 {name=vbd dir=in}
L 4 -80 20 -60 20 {}
T {vbd} -55 10 0 0 0.2 0.2 {}
B 5 -82.5 37.5 -77.5 42.5 {name=det_en dir=in}
L 4 -80 40 -60 40 {}
T {det_en} -55 30 0 0 0.2 0.2 {}
B 5 77.5 -2.5 82.5 2.5 {name=dout dir=out}
L 4 60 0 80 0 {}
T {dout} 55 -10 0 1 0.2 0.2 {}
B 5 -2.5 -82.5 2.5 -77.5 {name=vdd dir=inout}
L 4 0 -80 0 -60 {}
T {vdd} 5 -75 0 0 0.2 0.2 {}
B 5 -2.5 77.5 2.5 82.5 {name=vss dir=inout}
L 4 0 80 0 60 {}
T {vss} 5 55 0 0 0.2 0.2 {}
