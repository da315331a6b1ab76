v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -80 80 -80 {}
L 4 -80 80 80 80 {}
L 4 -80 -80 -80 80 {}
L 4 80 -80 80 80 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=de dir=in}
L 4 -100 -60 -80 -60 {}
T {de} -75 -66 0 0 0.2 0.2 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=do dir=in}
L 4 -100 -40 -80 -40 {}
T {do} -75 -46 0 0 0.2 0.2 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=ck dir=in}
L 4 -100 -20 -80 -20 {}
T {ck} -75 -26 0 0 0.2 0.2 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=ckb dir=in}
L 4 -100 0 -80 0 {}
T {ckb} -75 -6 0 0 0.2 0.2 {}
B 5 -102.5 17.5 -97.5 22.5 {name=rst dir=in}
L 4 -100 20 -80 20 {}
T {rst} -75 14 0 0 0.2 0.2 {}
B 5 97.5 -62.5 102.5 -57.5 {name=q3 dir=out}
L 4 80 -60 100 -60 {}
T {q3} 75 -66 0 1 0.2 0.2 {}
B 5 97.5 -42.5 102.5 -37.5 {name=q2 dir=out}
L 4 80 -40 100 -40 {}
T {q2} 75 -46 0 1 0.2 0.2 {}
B 5 97.5 -22.5 102.5 -17.5 {name=q1 dir=out}
L 4 80 -20 100 -20 {}
T {q1} 75 -26 0 1 0.2 0.2 {}
B 5 97.5 -2.5 102.5 2.5 {name=q0 dir=out}
L 4 80 0 100 0 {}
T {q0} 75 -6 0 1 0.2 0.2 {}
B 5 97.5 17.5 102.5 22.5 {name=ck4 dir=out}
L 4 80 20 100 20 {}
T {ck4} 75 14 0 1 0.2 0.2 {}
B 5 97.5 37.5 102.5 42.5 {name=vdd dir=inout}
L 4 80 40 100 40 {}
T {vdd} 75 34 0 1 0.2 0.2 {}
B 5 97.5 57.5 102.5 62.5 {name=vss dir=inout}
L 4 80 60 100 60 {}
T {vss} 75 54 0 1 0.2 0.2 {}
T {@symname} -40 -105 0 0 0.25 0.25 {}
T {@name} -40 85 0 0 0.25 0.25 {}
