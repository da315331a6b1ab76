v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -80 -20 80 60 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=ck_h dir=in}
L 4 -100 0 -80 0 {}
T {ck_h} -75 -6 0 0 0.2 0.2 {}
B 5 -102.5 17.5 -97.5 22.5 {name=ck_hb dir=in}
L 4 -100 20 -80 20 {}
T {ck_hb} -75 14 0 0 0.2 0.2 {}
B 5 97.5 -2.5 102.5 2.5 {name=d dir=out}
L 4 80 0 100 0 {}
T {d} 75 -6 0 1 0.2 0.2 {}
B 5 -2.5 -42.5 2.5 -37.5 {name=vdd dir=inout}
L 4 0 -40 0 -20 {}
T {vdd} 5 -35 0 0 0.2 0.2 {}
B 5 -2.5 77.5 2.5 82.5 {name=vss dir=inout}
L 4 0 80 0 60 {}
T {vss} 5 65 0 0 0.2 0.2 {}
T {@symname} -40 -35 0 0 0.2 0.2 {}
T {@name} 40 -35 0 0 0.2 0.2 {}
