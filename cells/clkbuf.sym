v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -60 80 -60 {}
L 4 -80 60 80 60 {}
L 4 -80 -60 -80 60 {}
L 4 80 -60 80 60 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=in dir=in}
L 4 -100 -40 -80 -40 {}
T {in} -75 -46 0 0 0.2 0.2 {}
B 5 97.5 -42.5 102.5 -37.5 {name=cke dir=out}
L 4 80 -40 100 -40 {}
T {cke} 75 -46 0 1 0.2 0.2 {}
B 5 97.5 -22.5 102.5 -17.5 {name=cko dir=out}
L 4 80 -20 100 -20 {}
T {cko} 75 -26 0 1 0.2 0.2 {}
B 5 97.5 -2.5 102.5 2.5 {name=ck4ref dir=out}
L 4 80 0 100 0 {}
T {ck4ref} 75 -6 0 1 0.2 0.2 {}
B 5 97.5 17.5 102.5 22.5 {name=vdd dir=inout}
L 4 80 20 100 20 {}
T {vdd} 75 14 0 1 0.2 0.2 {}
B 5 97.5 37.5 102.5 42.5 {name=vss dir=inout}
L 4 80 40 100 40 {}
T {vss} 75 34 0 1 0.2 0.2 {}
T {@symname} -40 -85 0 0 0.25 0.25 {}
T {@name} -40 65 0 0 0.25 0.25 {}
