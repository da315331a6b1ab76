v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {clocked tail and input pair} -60 -90 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=tail}
C {devices/lab_pin.sym} 20 30 0 1 {name=l2 lab=vss}
C {devices/lab_pin.sym} 20 0 0 1 {name=l3 lab=vss}
C {devices/lab_pin.sym} -20 0 0 0 {name=l4 lab=clk}
T {tail below 0.2 V 40 ps after clk} -60 50 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 340 0 0 0 {name=M2 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 360 -30 0 1 {name=l5 lab=di1}
C {devices/lab_pin.sym} 360 30 0 1 {name=l6 lab=tail}
C {devices/lab_pin.sym} 360 0 0 1 {name=l7 lab=vss}
C {devices/lab_pin.sym} 320 0 0 0 {name=l8 lab=inp}
T {3 fF per input while evaluating, 0.5 mV resolved} 280 50 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 680 0 0 0 {name=M3 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 700 -30 0 1 {name=l9 lab=di2}
C {devices/lab_pin.sym} 700 30 0 1 {name=l10 lab=tail}
C {devices/lab_pin.sym} 700 0 0 1 {name=l11 lab=vss}
C {devices/lab_pin.sym} 660 0 0 0 {name=l12 lab=inn}
T {matches M2} 620 50 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1020 0 0 0 {name=M4 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1040 -30 0 1 {name=l13 lab=di1}
C {devices/lab_pin.sym} 1040 30 0 1 {name=l14 lab=tail}
C {devices/lab_pin.sym} 1040 0 0 1 {name=l15 lab=vss}
C {devices/lab_pin.sym} 1000 0 0 0 {name=l16 lab=tp}
T {trim pair: 9 mV at tp-tn moves the threshold 3 mV} 960 50 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1360 0 0 0 {name=M5 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1380 -30 0 1 {name=l17 lab=di2}
C {devices/lab_pin.sym} 1380 30 0 1 {name=l18 lab=tail}
C {devices/lab_pin.sym} 1380 0 0 1 {name=l19 lab=vss}
C {devices/lab_pin.sym} 1340 0 0 0 {name=l20 lab=tn}
T {matches M4} 1300 50 0 0 0.18 0.18 {}
T {regenerative pair and precharge} -60 170 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 260 0 0 {name=M6 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 230 0 1 {name=l21 lab=xo1}
C {devices/lab_pin.sym} 20 290 0 1 {name=l22 lab=di1}
C {devices/lab_pin.sym} 20 260 0 1 {name=l23 lab=vss}
C {devices/lab_pin.sym} -20 260 0 0 {name=l24 lab=xo2}
T {regeneration: clk to q 290 ps at 20 mV} -60 310 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 340 260 0 0 {name=M7 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 360 230 0 1 {name=l25 lab=xo2}
C {devices/lab_pin.sym} 360 290 0 1 {name=l26 lab=di2}
C {devices/lab_pin.sym} 360 260 0 1 {name=l27 lab=vss}
C {devices/lab_pin.sym} 320 260 0 0 {name=l28 lab=xo1}
T {matches M6} 280 310 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 680 260 0 0 {name=M8 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 700 290 0 1 {name=l29 lab=xo1}
C {devices/lab_pin.sym} 700 230 0 1 {name=l30 lab=vdd}
C {devices/lab_pin.sym} 700 260 0 1 {name=l31 lab=vdd}
C {devices/lab_pin.sym} 660 260 0 0 {name=l32 lab=xo2}
T {restores the losing side to vdd} 620 310 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1020 260 0 0 {name=M9 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1040 290 0 1 {name=l33 lab=xo2}
C {devices/lab_pin.sym} 1040 230 0 1 {name=l34 lab=vdd}
C {devices/lab_pin.sym} 1040 260 0 1 {name=l35 lab=vdd}
C {devices/lab_pin.sym} 1000 260 0 0 {name=l36 lab=xo1}
T {matches M8} 960 310 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1360 260 0 0 {name=M10 W=0.6 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1380 290 0 1 {name=l37 lab=xo1}
C {devices/lab_pin.sym} 1380 230 0 1 {name=l38 lab=vdd}
C {devices/lab_pin.sym} 1380 260 0 1 {name=l39 lab=vdd}
C {devices/lab_pin.sym} 1340 260 0 0 {name=l40 lab=clk}
T {precharge within the 1 ns low phase} 1300 310 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 260 0 0 {name=M11 W=0.6 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 290 0 1 {name=l41 lab=xo2}
C {devices/lab_pin.sym} 1720 230 0 1 {name=l42 lab=vdd}
C {devices/lab_pin.sym} 1720 260 0 1 {name=l43 lab=vdd}
C {devices/lab_pin.sym} 1680 260 0 0 {name=l44 lab=clk}
T {matches M10} 1640 310 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 520 0 0 {name=M12 W=0.6 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 550 0 1 {name=l45 lab=di1}
C {devices/lab_pin.sym} 20 490 0 1 {name=l46 lab=vdd}
C {devices/lab_pin.sym} 20 520 0 1 {name=l47 lab=vdd}
C {devices/lab_pin.sym} -20 520 0 0 {name=l48 lab=clk}
T {clears the last decision from di1} -60 570 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 340 520 0 0 {name=M13 W=0.6 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 360 550 0 1 {name=l49 lab=di2}
C {devices/lab_pin.sym} 360 490 0 1 {name=l50 lab=vdd}
C {devices/lab_pin.sym} 360 520 0 1 {name=l51 lab=vdd}
C {devices/lab_pin.sym} 320 520 0 0 {name=l52 lab=clk}
T {matches M12} 280 570 0 0 0.18 0.18 {}
T {output buffers and NOR latch} -60 690 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 780 0 0 {name=M14 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 810 0 1 {name=l53 lab=set}
C {devices/lab_pin.sym} 20 750 0 1 {name=l54 lab=vdd}
C {devices/lab_pin.sym} 20 780 0 1 {name=l55 lab=vdd}
C {devices/lab_pin.sym} -20 780 0 0 {name=l56 lab=xo1}
T {small, keeps the load on xo1 low} -60 830 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 340 780 0 0 {name=M15 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 360 750 0 1 {name=l57 lab=set}
C {devices/lab_pin.sym} 360 810 0 1 {name=l58 lab=vss}
C {devices/lab_pin.sym} 360 780 0 1 {name=l59 lab=vss}
C {devices/lab_pin.sym} 320 780 0 0 {name=l60 lab=xo1}
T {minimum width} 280 830 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 680 780 0 0 {name=M16 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 700 810 0 1 {name=l61 lab=rst}
C {devices/lab_pin.sym} 700 750 0 1 {name=l62 lab=vdd}
C {devices/lab_pin.sym} 700 780 0 1 {name=l63 lab=vdd}
C {devices/lab_pin.sym} 660 780 0 0 {name=l64 lab=xo2}
T {matches M14} 620 830 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1020 780 0 0 {name=M17 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1040 750 0 1 {name=l65 lab=rst}
C {devices/lab_pin.sym} 1040 810 0 1 {name=l66 lab=vss}
C {devices/lab_pin.sym} 1040 780 0 1 {name=l67 lab=vss}
C {devices/lab_pin.sym} 1000 780 0 0 {name=l68 lab=xo2}
T {matches M15} 960 830 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1360 780 0 0 {name=M18 W=1.68 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1380 810 0 1 {name=l69 lab=na}
C {devices/lab_pin.sym} 1380 750 0 1 {name=l70 lab=vdd}
C {devices/lab_pin.sym} 1380 780 0 1 {name=l71 lab=vdd}
C {devices/lab_pin.sym} 1340 780 0 0 {name=l72 lab=rst}
T {series pair, twice M14 each} 1300 830 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 780 0 0 {name=M19 W=1.68 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 810 0 1 {name=l73 lab=q}
C {devices/lab_pin.sym} 1720 750 0 1 {name=l74 lab=na}
C {devices/lab_pin.sym} 1720 780 0 1 {name=l75 lab=vdd}
C {devices/lab_pin.sym} 1680 780 0 0 {name=l76 lab=qb}
T {q rise under 60 ps into 6 fF} 1640 830 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1040 0 0 {name=M20 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1010 0 1 {name=l77 lab=q}
C {devices/lab_pin.sym} 20 1070 0 1 {name=l78 lab=vss}
C {devices/lab_pin.sym} 20 1040 0 1 {name=l79 lab=vss}
C {devices/lab_pin.sym} -20 1040 0 0 {name=l80 lab=rst}
T {minimum width} -60 1090 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 340 1040 0 0 {name=M21 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 360 1010 0 1 {name=l81 lab=q}
C {devices/lab_pin.sym} 360 1070 0 1 {name=l82 lab=vss}
C {devices/lab_pin.sym} 360 1040 0 1 {name=l83 lab=vss}
C {devices/lab_pin.sym} 320 1040 0 0 {name=l84 lab=qb}
T {minimum width} 280 1090 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 680 1040 0 0 {name=M22 W=1.68 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 700 1070 0 1 {name=l85 lab=nb}
C {devices/lab_pin.sym} 700 1010 0 1 {name=l86 lab=vdd}
C {devices/lab_pin.sym} 700 1040 0 1 {name=l87 lab=vdd}
C {devices/lab_pin.sym} 660 1040 0 0 {name=l88 lab=set}
T {matches M18} 620 1090 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1020 1040 0 0 {name=M23 W=1.68 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1040 1070 0 1 {name=l89 lab=qb}
C {devices/lab_pin.sym} 1040 1010 0 1 {name=l90 lab=nb}
C {devices/lab_pin.sym} 1040 1040 0 1 {name=l91 lab=vdd}
C {devices/lab_pin.sym} 1000 1040 0 0 {name=l92 lab=q}
T {matches M19} 960 1090 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1360 1040 0 0 {name=M24 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1380 1010 0 1 {name=l93 lab=qb}
C {devices/lab_pin.sym} 1380 1070 0 1 {name=l94 lab=vss}
C {devices/lab_pin.sym} 1380 1040 0 1 {name=l95 lab=vss}
C {devices/lab_pin.sym} 1340 1040 0 0 {name=l96 lab=set}
T {matches M20} 1300 1090 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 1040 0 0 {name=M25 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 1010 0 1 {name=l97 lab=qb}
C {devices/lab_pin.sym} 1720 1070 0 1 {name=l98 lab=vss}
C {devices/lab_pin.sym} 1720 1040 0 1 {name=l99 lab=vss}
C {devices/lab_pin.sym} 1680 1040 0 0 {name=l100 lab=q}
T {matches M21} 1640 1090 0 0 0.18 0.18 {}
C {devices/capa.sym} 0 1300 0 0 {name=C1 m=1 value=4f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 0 1270 0 1 {name=l101 lab=q}
C {devices/lab_pin.sym} 0 1330 0 1 {name=l102 lab=vss}
T {wire estimate 40 um met1 to demux, 4 fF} -60 1350 0 0 0.18 0.18 {}
T {trim bias from vb} -60 1470 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1560 0 0 {name=M26 W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1530 0 1 {name=l103 lab=vpl}
C {devices/lab_pin.sym} 20 1590 0 1 {name=l104 lab=vss}
C {devices/lab_pin.sym} 20 1560 0 1 {name=l105 lab=vss}
C {devices/lab_pin.sym} -20 1560 0 0 {name=l106 lab=vb}
T {vbn unit scaled to W=0.42: about 10 uA} -60 1610 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 340 1560 0 0 {name=M27 W=0.84 L=8 nf=1 mult=64 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 360 1590 0 1 {name=l107 lab=vpl}
C {devices/lab_pin.sym} 360 1530 0 1 {name=l108 lab=vdd}
C {devices/lab_pin.sym} 360 1560 0 1 {name=l109 lab=vdd}
C {devices/lab_pin.sym} 320 1560 0 0 {name=l110 lab=vpl}
T {64 units of the DAC size: 0.16 uA each} 280 1610 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 680 1560 0 0 {name=M28 W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 700 1530 0 1 {name=l111 lab=cm}
C {devices/lab_pin.sym} 700 1590 0 1 {name=l112 lab=vss}
C {devices/lab_pin.sym} 700 1560 0 1 {name=l113 lab=vss}
C {devices/lab_pin.sym} 660 1560 0 0 {name=l114 lab=cm}
T {returns the 10 uA of the DAC at 0.93 V} 620 1610 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_xhigh_po.sym} 1020 1560 0 0 {name=R1 W=0.35 L=2.72 model=res_xhigh_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1020 1530 0 1 {name=l115 lab=k}
C {devices/lab_pin.sym} 1020 1590 0 1 {name=l116 lab=cm}
C {devices/lab_pin.sym} 1000 1560 0 0 {name=l117 lab=vss}
T {20 kohm: 0.2 V lifts tp, tn to 1.26 V} 960 1610 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_xhigh_po.sym} 1360 1560 0 0 {name=R2 W=0.35 L=3.72 model=res_xhigh_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1360 1530 0 1 {name=l118 lab=tp}
C {devices/lab_pin.sym} 1360 1590 0 1 {name=l119 lab=k}
C {devices/lab_pin.sym} 1340 1560 0 0 {name=l120 lab=vss}
T {27 kohm: 2 units = 8.8 mV at tp-tn = 3.2 mV at the input} 1300 1610 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_xhigh_po.sym} 1700 1560 0 0 {name=R3 W=0.35 L=3.72 model=res_xhigh_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1700 1530 0 1 {name=l121 lab=tn}
C {devices/lab_pin.sym} 1700 1590 0 1 {name=l122 lab=k}
C {devices/lab_pin.sym} 1680 1560 0 0 {name=l123 lab=vss}
T {matches R2} 1640 1610 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1820 0 0 {name=M29 W=4 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1790 0 1 {name=l124 lab=vss}
C {devices/lab_pin.sym} 20 1850 0 1 {name=l125 lab=vss}
C {devices/lab_pin.sym} 20 1820 0 1 {name=l126 lab=vss}
C {devices/lab_pin.sym} -20 1820 0 0 {name=l127 lab=tp}
T {125 fF: swamps kickback and switch node loads} -60 1870 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 340 1820 0 0 {name=M30 W=4 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 360 1790 0 1 {name=l128 lab=vss}
C {devices/lab_pin.sym} 360 1850 0 1 {name=l129 lab=vss}
C {devices/lab_pin.sym} 360 1820 0 1 {name=l130 lab=vss}
C {devices/lab_pin.sym} 320 1820 0 0 {name=l131 lab=tn}
T {matches M29} 280 1870 0 0 0.18 0.18 {}
T {code inverters} -60 1990 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2080 0 0 {name=M31 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 2110 0 1 {name=l132 lab=osb5}
C {devices/lab_pin.sym} 20 2050 0 1 {name=l133 lab=vdd}
C {devices/lab_pin.sym} 20 2080 0 1 {name=l134 lab=vdd}
C {devices/lab_pin.sym} -20 2080 0 0 {name=l135 lab=os5}
T {static, minimum} -60 2130 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 340 2080 0 0 {name=M32 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 360 2050 0 1 {name=l136 lab=osb5}
C {devices/lab_pin.sym} 360 2110 0 1 {name=l137 lab=vss}
C {devices/lab_pin.sym} 360 2080 0 1 {name=l138 lab=vss}
C {devices/lab_pin.sym} 320 2080 0 0 {name=l139 lab=os5}
T {static, minimum} 280 2130 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 680 2080 0 0 {name=M33 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 700 2110 0 1 {name=l140 lab=osb4}
C {devices/lab_pin.sym} 700 2050 0 1 {name=l141 lab=vdd}
C {devices/lab_pin.sym} 700 2080 0 1 {name=l142 lab=vdd}
C {devices/lab_pin.sym} 660 2080 0 0 {name=l143 lab=os4}
T {static, minimum} 620 2130 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1020 2080 0 0 {name=M34 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1040 2050 0 1 {name=l144 lab=osb4}
C {devices/lab_pin.sym} 1040 2110 0 1 {name=l145 lab=vss}
C {devices/lab_pin.sym} 1040 2080 0 1 {name=l146 lab=vss}
C {devices/lab_pin.sym} 1000 2080 0 0 {name=l147 lab=os4}
T {static, minimum} 960 2130 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1360 2080 0 0 {name=M35 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1380 2110 0 1 {name=l148 lab=osb3}
C {devices/lab_pin.sym} 1380 2050 0 1 {name=l149 lab=vdd}
C {devices/lab_pin.sym} 1380 2080 0 1 {name=l150 lab=vdd}
C {devices/lab_pin.sym} 1340 2080 0 0 {name=l151 lab=os3}
T {static, minimum} 1300 2130 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 2080 0 0 {name=M36 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 2050 0 1 {name=l152 lab=osb3}
C {devices/lab_pin.sym} 1720 2110 0 1 {name=l153 lab=vss}
C {devices/lab_pin.sym} 1720 2080 0 1 {name=l154 lab=vss}
C {devices/lab_pin.sym} 1680 2080 0 0 {name=l155 lab=os3}
T {static, minimum} 1640 2130 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2340 0 0 {name=M37 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 2370 0 1 {name=l156 lab=osb2}
C {devices/lab_pin.sym} 20 2310 0 1 {name=l157 lab=vdd}
C {devices/lab_pin.sym} 20 2340 0 1 {name=l158 lab=vdd}
C {devices/lab_pin.sym} -20 2340 0 0 {name=l159 lab=os2}
T {static, minimum} -60 2390 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 340 2340 0 0 {name=M38 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 360 2310 0 1 {name=l160 lab=osb2}
C {devices/lab_pin.sym} 360 2370 0 1 {name=l161 lab=vss}
C {devices/lab_pin.sym} 360 2340 0 1 {name=l162 lab=vss}
C {devices/lab_pin.sym} 320 2340 0 0 {name=l163 lab=os2}
T {static, minimum} 280 2390 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 680 2340 0 0 {name=M39 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 700 2370 0 1 {name=l164 lab=osb1}
C {devices/lab_pin.sym} 700 2310 0 1 {name=l165 lab=vdd}
C {devices/lab_pin.sym} 700 2340 0 1 {name=l166 lab=vdd}
C {devices/lab_pin.sym} 660 2340 0 0 {name=l167 lab=os1}
T {static, minimum} 620 2390 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1020 2340 0 0 {name=M40 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1040 2310 0 1 {name=l168 lab=osb1}
C {devices/lab_pin.sym} 1040 2370 0 1 {name=l169 lab=vss}
C {devices/lab_pin.sym} 1040 2340 0 1 {name=l170 lab=vss}
C {devices/lab_pin.sym} 1000 2340 0 0 {name=l171 lab=os1}
T {static, minimum} 960 2390 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1360 2340 0 0 {name=M41 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1380 2370 0 1 {name=l172 lab=osb0}
C {devices/lab_pin.sym} 1380 2310 0 1 {name=l173 lab=vdd}
C {devices/lab_pin.sym} 1380 2340 0 1 {name=l174 lab=vdd}
C {devices/lab_pin.sym} 1340 2340 0 0 {name=l175 lab=os0}
T {static, minimum} 1300 2390 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 2340 0 0 {name=M42 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 2310 0 1 {name=l176 lab=osb0}
C {devices/lab_pin.sym} 1720 2370 0 1 {name=l177 lab=vss}
C {devices/lab_pin.sym} 1720 2340 0 1 {name=l178 lab=vss}
C {devices/lab_pin.sym} 1680 2340 0 0 {name=l179 lab=os0}
T {static, minimum} 1640 2390 0 0 0.18 0.18 {}
T {steering DAC, two units per LSB at tp-tn} -60 2510 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2600 0 0 {name=M43 W=0.84 L=8 nf=1 mult=32 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 2630 0 1 {name=l180 lab=dac5}
C {devices/lab_pin.sym} 20 2570 0 1 {name=l181 lab=vdd}
C {devices/lab_pin.sym} 20 2600 0 1 {name=l182 lab=vdd}
C {devices/lab_pin.sym} -20 2600 0 0 {name=l183 lab=vpl}
T {32 units. 0.84/8: 2.3 mV of Vth mismatch, 1.6 to 2.3 % a unit, saturated at code 31 at ss} -60 2650 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 340 2600 0 0 {name=M44 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 360 2630 0 1 {name=l184 lab=tp}
C {devices/lab_pin.sym} 360 2570 0 1 {name=l185 lab=dac5}
C {devices/lab_pin.sym} 360 2600 0 1 {name=l186 lab=vdd}
C {devices/lab_pin.sym} 320 2600 0 0 {name=l187 lab=os5}
T {sign: 32 units to tn when set} 280 2650 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 680 2600 0 0 {name=M45 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 700 2630 0 1 {name=l188 lab=tn}
C {devices/lab_pin.sym} 700 2570 0 1 {name=l189 lab=dac5}
C {devices/lab_pin.sym} 700 2600 0 1 {name=l190 lab=vdd}
C {devices/lab_pin.sym} 660 2600 0 0 {name=l191 lab=osb5}
T {complement switch} 620 2650 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1020 2600 0 0 {name=M46 W=0.84 L=8 nf=1 mult=16 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1040 2630 0 1 {name=l192 lab=dac4}
C {devices/lab_pin.sym} 1040 2570 0 1 {name=l193 lab=vdd}
C {devices/lab_pin.sym} 1040 2600 0 1 {name=l194 lab=vdd}
C {devices/lab_pin.sym} 1000 2600 0 0 {name=l195 lab=vpl}
T {16 units} 960 2650 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1360 2600 0 0 {name=M47 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1380 2630 0 1 {name=l196 lab=tp}
C {devices/lab_pin.sym} 1380 2570 0 1 {name=l197 lab=dac4}
C {devices/lab_pin.sym} 1380 2600 0 1 {name=l198 lab=vdd}
C {devices/lab_pin.sym} 1340 2600 0 0 {name=l199 lab=osb4}
T {to tp when set} 1300 2650 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 2600 0 0 {name=M48 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 2630 0 1 {name=l200 lab=tn}
C {devices/lab_pin.sym} 1720 2570 0 1 {name=l201 lab=dac4}
C {devices/lab_pin.sym} 1720 2600 0 1 {name=l202 lab=vdd}
C {devices/lab_pin.sym} 1680 2600 0 0 {name=l203 lab=os4}
T {complement switch} 1640 2650 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2860 0 0 {name=M49 W=0.84 L=8 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 2890 0 1 {name=l204 lab=dac3}
C {devices/lab_pin.sym} 20 2830 0 1 {name=l205 lab=vdd}
C {devices/lab_pin.sym} 20 2860 0 1 {name=l206 lab=vdd}
C {devices/lab_pin.sym} -20 2860 0 0 {name=l207 lab=vpl}
T {8 units} -60 2910 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 340 2860 0 0 {name=M50 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 360 2890 0 1 {name=l208 lab=tp}
C {devices/lab_pin.sym} 360 2830 0 1 {name=l209 lab=dac3}
C {devices/lab_pin.sym} 360 2860 0 1 {name=l210 lab=vdd}
C {devices/lab_pin.sym} 320 2860 0 0 {name=l211 lab=osb3}
T {to tp when set} 280 2910 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 680 2860 0 0 {name=M51 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 700 2890 0 1 {name=l212 lab=tn}
C {devices/lab_pin.sym} 700 2830 0 1 {name=l213 lab=dac3}
C {devices/lab_pin.sym} 700 2860 0 1 {name=l214 lab=vdd}
C {devices/lab_pin.sym} 660 2860 0 0 {name=l215 lab=os3}
T {complement switch} 620 2910 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1020 2860 0 0 {name=M52 W=0.84 L=8 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1040 2890 0 1 {name=l216 lab=dac2}
C {devices/lab_pin.sym} 1040 2830 0 1 {name=l217 lab=vdd}
C {devices/lab_pin.sym} 1040 2860 0 1 {name=l218 lab=vdd}
C {devices/lab_pin.sym} 1000 2860 0 0 {name=l219 lab=vpl}
T {4 units} 960 2910 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1360 2860 0 0 {name=M53 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1380 2890 0 1 {name=l220 lab=tp}
C {devices/lab_pin.sym} 1380 2830 0 1 {name=l221 lab=dac2}
C {devices/lab_pin.sym} 1380 2860 0 1 {name=l222 lab=vdd}
C {devices/lab_pin.sym} 1340 2860 0 0 {name=l223 lab=osb2}
T {to tp when set} 1300 2910 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 2860 0 0 {name=M54 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 2890 0 1 {name=l224 lab=tn}
C {devices/lab_pin.sym} 1720 2830 0 1 {name=l225 lab=dac2}
C {devices/lab_pin.sym} 1720 2860 0 1 {name=l226 lab=vdd}
C {devices/lab_pin.sym} 1680 2860 0 0 {name=l227 lab=os2}
T {complement switch} 1640 2910 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 3120 0 0 {name=M55 W=0.84 L=8 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 3150 0 1 {name=l228 lab=dac1}
C {devices/lab_pin.sym} 20 3090 0 1 {name=l229 lab=vdd}
C {devices/lab_pin.sym} 20 3120 0 1 {name=l230 lab=vdd}
C {devices/lab_pin.sym} -20 3120 0 0 {name=l231 lab=vpl}
T {2 units} -60 3170 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 340 3120 0 0 {name=M56 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 360 3150 0 1 {name=l232 lab=tp}
C {devices/lab_pin.sym} 360 3090 0 1 {name=l233 lab=dac1}
C {devices/lab_pin.sym} 360 3120 0 1 {name=l234 lab=vdd}
C {devices/lab_pin.sym} 320 3120 0 0 {name=l235 lab=osb1}
T {to tp when set} 280 3170 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 680 3120 0 0 {name=M57 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 700 3150 0 1 {name=l236 lab=tn}
C {devices/lab_pin.sym} 700 3090 0 1 {name=l237 lab=dac1}
C {devices/lab_pin.sym} 700 3120 0 1 {name=l238 lab=vdd}
C {devices/lab_pin.sym} 660 3120 0 0 {name=l239 lab=os1}
T {complement switch} 620 3170 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1020 3120 0 0 {name=M58 W=0.84 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1040 3150 0 1 {name=l240 lab=dac0}
C {devices/lab_pin.sym} 1040 3090 0 1 {name=l241 lab=vdd}
C {devices/lab_pin.sym} 1040 3120 0 1 {name=l242 lab=vdd}
C {devices/lab_pin.sym} 1000 3120 0 0 {name=l243 lab=vpl}
T {1 unit} 960 3170 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1360 3120 0 0 {name=M59 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1380 3150 0 1 {name=l244 lab=tp}
C {devices/lab_pin.sym} 1380 3090 0 1 {name=l245 lab=dac0}
C {devices/lab_pin.sym} 1380 3120 0 1 {name=l246 lab=vdd}
C {devices/lab_pin.sym} 1340 3120 0 0 {name=l247 lab=osb0}
T {to tp when set} 1300 3170 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 3120 0 0 {name=M60 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 3150 0 1 {name=l248 lab=tn}
C {devices/lab_pin.sym} 1720 3090 0 1 {name=l249 lab=dac0}
C {devices/lab_pin.sym} 1720 3120 0 1 {name=l250 lab=vdd}
C {devices/lab_pin.sym} 1680 3120 0 0 {name=l251 lab=os0}
T {complement switch} 1640 3170 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 3380 0 0 {name=M61 W=0.84 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 3410 0 1 {name=l252 lab=tn}
C {devices/lab_pin.sym} 20 3350 0 1 {name=l253 lab=vdd}
C {devices/lab_pin.sym} 20 3380 0 1 {name=l254 lab=vdd}
C {devices/lab_pin.sym} -20 3380 0 0 {name=l255 lab=vpl}
T {one unit to tn cancels the half LSB} -60 3430 0 0 0.18 0.18 {}
C {devices/ipin.sym} -300 -200 0 0 {name=p1 lab=inp}
C {devices/ipin.sym} -300 -160 0 0 {name=p2 lab=inn}
C {devices/ipin.sym} -300 -120 0 0 {name=p3 lab=clk}
C {devices/ipin.sym} -300 -80 0 0 {name=p4 lab=os5}
C {devices/ipin.sym} -300 -40 0 0 {name=p5 lab=os4}
C {devices/ipin.sym} -300 0 0 0 {name=p6 lab=os3}
C {devices/ipin.sym} -300 40 0 0 {name=p7 lab=os2}
C {devices/ipin.sym} -300 80 0 0 {name=p8 lab=os1}
C {devices/ipin.sym} -300 120 0 0 {name=p9 lab=os0}
C {devices/opin.sym} -300 160 0 0 {name=p10 lab=q}
C {devices/opin.sym} -300 200 0 0 {name=p11 lab=qb}
C {devices/ipin.sym} -300 240 0 0 {name=p12 lab=vb}
C {devices/iopin.sym} -300 280 0 0 {name=p13 lab=vdd}
C {devices/iopin.sym} -300 320 0 0 {name=p14 lab=vss}
