v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -60 60 -60 {}
L 4 -60 60 60 60 {}
L 4 -60 -60 -60 60 {}
L 4 60 -60 60 60 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=iref dir=in}
L 4 -80 -20 -60 -20 {}
T {iref} -55 -26 0 0 0.15 0.15 {}
B 5 77.5 -22.5 82.5 -17.5 {name=vbn dir=out}
L 4 60 -20 80 -20 {}
T {vbn} 55 -26 0 1 0.15 0.15 {}
B 5 77.5 17.5 82.5 22.5 {name=vbp dir=out}
L 4 60 20 80 20 {}
T {vbp} 55 14 0 1 0.15 0.15 {}
B 5 -2.5 -82.5 2.5 -77.5 {name=vdd dir=inout}
L 4 0 -80 0 -60 {}
B 5 -2.5 77.5 2.5 82.5 {name=vss dir=inout}
L 4 0 80 0 60 {}
T {@symname} -50 -10 0 0 0.2 0.2 {}
T {@name} -50 -85 0 0 0.2 0.2 {}
