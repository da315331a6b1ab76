v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -110 80 -110 {}
L 4 -80 110 80 110 {}
L 4 -80 -110 -80 110 {}
L 4 80 -110 80 110 {}
B 5 -102.5 -92.5 -97.5 -87.5 {name=inp dir=in}
L 4 -100 -90 -80 -90 {}
T {inp} -75 -96 0 0 0.2 0.2 {}
B 5 -102.5 -72.5 -97.5 -67.5 {name=inn dir=in}
L 4 -100 -70 -80 -70 {}
T {inn} -75 -76 0 0 0.2 0.2 {}
B 5 -102.5 -52.5 -97.5 -47.5 {name=clk dir=in}
L 4 -100 -50 -80 -50 {}
T {clk} -75 -56 0 0 0.2 0.2 {}
B 5 -102.5 -32.5 -97.5 -27.5 {name=os5 dir=in}
L 4 -100 -30 -80 -30 {}
T {os5} -75 -36 0 0 0.2 0.2 {}
B 5 -102.5 -12.5 -97.5 -7.5 {name=os4 dir=in}
L 4 -100 -10 -80 -10 {}
T {os4} -75 -16 0 0 0.2 0.2 {}
B 5 -102.5 7.5 -97.5 12.5 {name=os3 dir=in}
L 4 -100 10 -80 10 {}
T {os3} -75 4 0 0 0.2 0.2 {}
B 5 -102.5 27.5 -97.5 32.5 {name=os2 dir=in}
L 4 -100 30 -80 30 {}
T {os2} -75 24 0 0 0.2 0.2 {}
B 5 -102.5 47.5 -97.5 52.5 {name=os1 dir=in}
L 4 -100 50 -80 50 {}
T {os1} -75 44 0 0 0.2 0.2 {}
B 5 -102.5 67.5 -97.5 72.5 {name=os0 dir=in}
L 4 -100 70 -80 70 {}
T {os0} -75 64 0 0 0.2 0.2 {}
B 5 97.5 -92.5 102.5 -87.5 {name=q dir=out}
L 4 80 -90 100 -90 {}
T {q} 75 -96 0 1 0.2 0.2 {}
B 5 97.5 -72.5 102.5 -67.5 {name=qb dir=out}
L 4 80 -70 100 -70 {}
T {qb} 75 -76 0 1 0.2 0.2 {}
B 5 -102.5 87.5 -97.5 92.5 {name=vb dir=in}
L 4 -100 90 -80 90 {}
T {vb} -75 84 0 0 0.2 0.2 {}
B 5 97.5 -52.5 102.5 -47.5 {name=vdd dir=inout}
L 4 80 -50 100 -50 {}
T {vdd} 75 -56 0 1 0.2 0.2 {}
B 5 97.5 -32.5 102.5 -27.5 {name=vss dir=inout}
L 4 80 -30 100 -30 {}
T {vss} 75 -36 0 1 0.2 0.2 {}
T {@symname} -40 -135 0 0 0.25 0.25 {}
T {@name} -40 115 0 0 0.25 0.25 {}
