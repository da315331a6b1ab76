* No stage or copy at all, for the block decks' tests
.subckt sky130_fd_pr__pfet_01v8_lvt d g s b W=1 L=1 nf=1 ad=0 as=0 pd=0 ps=0 nrd=0 nrs=0 sa=0 sb=0 sd=0
cgate g s 1f
.ends
.subckt sky130_fd_pr__nfet_01v8_lvt d g s b W=1 L=1 nf=1 ad=0 as=0 pd=0 ps=0 nrd=0 nrs=0 sa=0 sb=0 sd=0
cgate g s 1f
.ends
