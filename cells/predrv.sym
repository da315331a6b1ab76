v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -80 -20 80 100 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=d dir=in}
L 4 -100 0 -80 0 {}
T {d} -75 -6 0 0 0.2 0.2 {}
B 5 -102.5 17.5 -97.5 22.5 {name=idle dir=in}
L 4 -100 20 -80 20 {}
T {idle} -75 14 0 0 0.2 0.2 {}
B 5 97.5 -2.5 102.5 2.5 {name=dp dir=out}
L 4 80 0 100 0 {}
T {dp} 75 -6 0 1 0.2 0.2 {}
B 5 97.5 17.5 102.5 22.5 {name=dn dir=out}
L 4 80 20 100 20 {}
T {dn} 75 14 0 1 0.2 0.2 {}
B 5 97.5 37.5 102.5 42.5 {name=pp dir=out}
L 4 80 40 100 40 {}
T {pp} 75 34 0 1 0.2 0.2 {}
B 5 97.5 57.5 102.5 62.5 {name=pn dir=out}
L 4 80 60 100 60 {}
T {pn} 75 54 0 1 0.2 0.2 {}
B 5 -2.5 -42.5 2.5 -37.5 {name=vdd dir=inout}
L 4 0 -40 0 -20 {}
T {vdd} 5 -35 0 0 0.2 0.2 {}
B 5 -2.5 117.5 2.5 122.5 {name=vss dir=inout}
L 4 0 120 0 100 {}
T {vss} 5 105 0 0 0.2 0.2 {}
T {@symname} -40 -35 0 0 0.2 0.2 {}
T {@name} 40 -35 0 0 0.2 0.2 {}
