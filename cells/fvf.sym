v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -50 60 -50 {}
L 4 -60 50 60 50 {}
L 4 -60 -50 -60 50 {}
L 4 60 -50 60 50 {}
L 4 -80 -30 -60 -30 {}
T {in} -55 -36 0 0 0.2 0.2 {}
L 4 -80 10 -60 10 {}
T {vb} -55 4 0 0 0.2 0.2 {}
L 4 60 -10 80 -10 {}
T {out} 55 -16 0 1 0.2 0.2 {}
L 4 0 -70 0 -50 {}
T {vdd} 5 -48 0 0 0.2 0.2 {}
L 4 0 50 0 70 {}
T {vss} 5 34 0 0 0.2 0.2 {}
B 5 -82.5 -32.5 -77.5 -27.5 {name=in dir=in}
B 5 77.5 -12.5 82.5 -7.5 {name=out dir=out}
B 5 -82.5 7.5 -77.5 12.5 {name=vb dir=in}
B 5 -2.5 -72.5 2.5 -67.5 {name=vdd dir=inout}
B 5 -2.5 67.5 2.5 72.5 {name=vss dir=inout}
T {@symname} -55 -80 0 0 0.25 0.25 {}
T {@name} 65 -80 0 0 0.2 0.2 {}
