* Linear stage and copy with stated input resistance and transimpedance, for the block decks' tests
.subckt tia in out vdd vss
rin in mid 50
vmid mid 0 0.9
hout out 0 vmid -150
.ends

.subckt tia_copy in out vdd vss
rin in mid 250
vmid mid 0 0.9
hout out 0 vmid -400
.ends

* converter input gates as small capacitors
.subckt sky130_fd_pr__pfet_01v8_lvt d g s b W=1 L=1 nf=1 ad=0 as=0 pd=0 ps=0 nrd=0 nrs=0 sa=0 sb=0 sd=0
cgate g s 1f
.ends
.subckt sky130_fd_pr__nfet_01v8_lvt d g s b W=1 L=1 nf=1 ad=0 as=0 pd=0 ps=0 nrd=0 nrs=0 sa=0 sb=0 sd=0
cgate g s 1f
.ends
