* Extracted netlist with fingers in parallel, for the reduction's tests
.subckt cell in out vdd vss
X0 out in vss vss sky130_fd_pr__nfet_01v8_lvt ad=0.3 pd=2 as=0.1 ps=1 w=1 l=0.15
X1 vss in out vss sky130_fd_pr__nfet_01v8_lvt ad=0.5 pd=3 as=0.2 ps=1.5 w=1 l=0.15
X2 out in vss vss sky130_fd_pr__nfet_01v8_lvt ad=0.1 pd=1
+ as=0.3 ps=2 w=1 l=0.15
X3 out vdd vss vss sky130_fd_pr__nfet_01v8_lvt ad=0.1 pd=1 as=0.1 ps=1 w=1 l=0.15
X4 out in vss vss sky130_fd_pr__nfet_01v8_lvt ad=0.1 pd=1 as=0.1 ps=1 w=2 l=0.15
X5 out in vss sky130_fd_pr__res_high_po_1p41 l=2.6
X6 out in vss sky130_fd_pr__res_high_po_1p41 l=2.6
Cw0 in out 1e-15
Cw1 out vss 2e-15
.ends cell
