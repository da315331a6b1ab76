v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -120 80 -120 {}
L 4 -80 100 80 100 {}
L 4 -80 -120 -80 100 {}
L 4 80 -120 80 100 {}
B 5 -102.5 -102.5 -97.5 -97.5 {name=in dir=in}
L 4 -100 -100 -80 -100 {}
T {in} -75 -106 0 0 0.2 0.2 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=c5 dir=in}
L 4 -100 -60 -80 -60 {}
T {c5} -75 -66 0 0 0.2 0.2 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=c4 dir=in}
L 4 -100 -40 -80 -40 {}
T {c4} -75 -46 0 0 0.2 0.2 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=c3 dir=in}
L 4 -100 -20 -80 -20 {}
T {c3} -75 -26 0 0 0.2 0.2 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=c2 dir=in}
L 4 -100 0 -80 0 {}
T {c2} -75 -6 0 0 0.2 0.2 {}
B 5 -102.5 17.5 -97.5 22.5 {name=c1 dir=in}
L 4 -100 20 -80 20 {}
T {c1} -75 14 0 0 0.2 0.2 {}
B 5 -102.5 37.5 -97.5 42.5 {name=c0 dir=in}
L 4 -100 40 -80 40 {}
T {c0} -75 34 0 0 0.2 0.2 {}
B 5 97.5 -102.5 102.5 -97.5 {name=out dir=out}
L 4 80 -100 100 -100 {}
T {out} 75 -106 0 1 0.2 0.2 {}
B 5 97.5 37.5 102.5 42.5 {name=vdd dir=inout}
L 4 80 40 100 40 {}
T {vdd} 75 34 0 1 0.2 0.2 {}
B 5 97.5 57.5 102.5 62.5 {name=vss dir=inout}
L 4 80 60 100 60 {}
T {vss} 75 54 0 1 0.2 0.2 {}
T {@symname} -40 -145 0 0 0.25 0.25 {}
T {@name} -40 105 0 0 0.25 0.25 {}
