v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -80 -20 80 260 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=dp dir=in}
L 4 -100 0 -80 0 {}
T {dp} -75 -6 0 0 0.2 0.2 {}
B 5 -102.5 17.5 -97.5 22.5 {name=dn dir=in}
L 4 -100 20 -80 20 {}
T {dn} -75 14 0 0 0.2 0.2 {}
B 5 -102.5 37.5 -97.5 42.5 {name=pp dir=in}
L 4 -100 40 -80 40 {}
T {pp} -75 34 0 0 0.2 0.2 {}
B 5 -102.5 57.5 -97.5 62.5 {name=pn dir=in}
L 4 -100 60 -80 60 {}
T {pn} -75 54 0 0 0.2 0.2 {}
B 5 -102.5 77.5 -97.5 82.5 {name=w5 dir=in}
L 4 -100 80 -80 80 {}
T {w5} -75 74 0 0 0.2 0.2 {}
B 5 -102.5 97.5 -97.5 102.5 {name=w4 dir=in}
L 4 -100 100 -80 100 {}
T {w4} -75 94 0 0 0.2 0.2 {}
B 5 -102.5 117.5 -97.5 122.5 {name=w3 dir=in}
L 4 -100 120 -80 120 {}
T {w3} -75 114 0 0 0.2 0.2 {}
B 5 -102.5 137.5 -97.5 142.5 {name=w2 dir=in}
L 4 -100 140 -80 140 {}
T {w2} -75 134 0 0 0.2 0.2 {}
B 5 -102.5 157.5 -97.5 162.5 {name=w1 dir=in}
L 4 -100 160 -80 160 {}
T {w1} -75 154 0 0 0.2 0.2 {}
B 5 -102.5 177.5 -97.5 182.5 {name=w0 dir=in}
L 4 -100 180 -80 180 {}
T {w0} -75 174 0 0 0.2 0.2 {}
B 5 97.5 -2.5 102.5 2.5 {name=out dir=inout}
L 4 80 0 100 0 {}
T {out} 75 -6 0 1 0.2 0.2 {}
B 5 -102.5 197.5 -97.5 202.5 {name=vbn dir=in}
L 4 -100 200 -80 200 {}
T {vbn} -75 194 0 0 0.2 0.2 {}
B 5 -102.5 217.5 -97.5 222.5 {name=vbp dir=in}
L 4 -100 220 -80 220 {}
T {vbp} -75 214 0 0 0.2 0.2 {}
B 5 -2.5 -42.5 2.5 -37.5 {name=vdd dir=inout}
L 4 0 -40 0 -20 {}
T {vdd} 5 -35 0 0 0.2 0.2 {}
B 5 -2.5 277.5 2.5 282.5 {name=vss dir=inout}
L 4 0 280 0 260 {}
T {vss} 5 265 0 0 0.2 0.2 {}
T {@symname} -40 -35 0 0 0.2 0.2 {}
T {@name} 40 -35 0 0 0.2 0.2 {}
