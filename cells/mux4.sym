v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -80 -20 80 180 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=d0 dir=in}
L 4 -100 0 -80 0 {}
T {d0} -75 -6 0 0 0.2 0.2 {}
B 5 -102.5 17.5 -97.5 22.5 {name=d1 dir=in}
L 4 -100 20 -80 20 {}
T {d1} -75 14 0 0 0.2 0.2 {}
B 5 -102.5 37.5 -97.5 42.5 {name=d2 dir=in}
L 4 -100 40 -80 40 {}
T {d2} -75 34 0 0 0.2 0.2 {}
B 5 -102.5 57.5 -97.5 62.5 {name=d3 dir=in}
L 4 -100 60 -80 60 {}
T {d3} -75 54 0 0 0.2 0.2 {}
B 5 -102.5 77.5 -97.5 82.5 {name=ck0 dir=in}
L 4 -100 80 -80 80 {}
T {ck0} -75 74 0 0 0.2 0.2 {}
B 5 -102.5 97.5 -97.5 102.5 {name=ck90 dir=in}
L 4 -100 100 -80 100 {}
T {ck90} -75 94 0 0 0.2 0.2 {}
B 5 -102.5 117.5 -97.5 122.5 {name=ck180 dir=in}
L 4 -100 120 -80 120 {}
T {ck180} -75 114 0 0 0.2 0.2 {}
B 5 -102.5 137.5 -97.5 142.5 {name=ck270 dir=in}
L 4 -100 140 -80 140 {}
T {ck270} -75 134 0 0 0.2 0.2 {}
B 5 97.5 -2.5 102.5 2.5 {name=d dir=out}
L 4 80 0 100 0 {}
T {d} 75 -6 0 1 0.2 0.2 {}
B 5 -2.5 -42.5 2.5 -37.5 {name=vdd dir=inout}
L 4 0 -40 0 -20 {}
T {vdd} 5 -35 0 0 0.2 0.2 {}
B 5 -2.5 197.5 2.5 202.5 {name=vss dir=inout}
L 4 0 200 0 180 {}
T {vss} 5 185 0 0 0.2 0.2 {}
T {@symname} -40 -35 0 0 0.2 0.2 {}
T {@name} 40 -35 0 0 0.2 0.2 {}
