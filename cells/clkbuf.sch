v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {even branch} -60 -90 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1 W=2.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=a}
C {devices/lab_pin.sym} 20 30 0 1 {name=l2 lab=vss}
C {devices/lab_pin.sym} 20 0 0 1 {name=l3 lab=vss}
C {devices/lab_pin.sym} -20 0 0 0 {name=l4 lab=in}
T {wide n: a falls early, so cke rises early} -60 50 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 340 0 0 0 {name=M2 W=5.0 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 360 30 0 1 {name=l5 lab=a}
C {devices/lab_pin.sym} 360 -30 0 1 {name=l6 lab=vdd}
C {devices/lab_pin.sym} 360 0 0 1 {name=l7 lab=vdd}
C {devices/lab_pin.sym} 320 0 0 0 {name=l8 lab=in}
T {drives both even drivers} 280 50 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 680 0 0 0 {name=M3 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 700 -30 0 1 {name=l9 lab=cke}
C {devices/lab_pin.sym} 700 30 0 1 {name=l10 lab=vss}
C {devices/lab_pin.sym} 700 0 0 1 {name=l11 lab=vss}
C {devices/lab_pin.sym} 660 0 0 0 {name=l12 lab=a}
T {slicer clk, 8 fF, plus wire} 620 50 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1020 0 0 0 {name=M4 W=8.6 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1040 30 0 1 {name=l13 lab=cke}
C {devices/lab_pin.sym} 1040 -30 0 1 {name=l14 lab=vdd}
C {devices/lab_pin.sym} 1040 0 0 1 {name=l15 lab=vdd}
C {devices/lab_pin.sym} 1000 0 0 0 {name=l16 lab=a}
T {wide p: cke rises early} 960 50 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1360 0 0 0 {name=M5 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1380 -30 0 1 {name=l17 lab=ck4ref}
C {devices/lab_pin.sym} 1380 30 0 1 {name=l18 lab=vss}
C {devices/lab_pin.sym} 1380 0 0 1 {name=l19 lab=vss}
C {devices/lab_pin.sym} 1340 0 0 0 {name=l20 lab=a}
T {copy of cke for the demux ck} 1300 50 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 0 0 0 {name=M6 W=6.6 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 30 0 1 {name=l21 lab=ck4ref}
C {devices/lab_pin.sym} 1720 -30 0 1 {name=l22 lab=vdd}
C {devices/lab_pin.sym} 1720 0 0 1 {name=l23 lab=vdd}
C {devices/lab_pin.sym} 1680 0 0 0 {name=l24 lab=a}
T {P/N 3.3: equal rise and fall delay} 1640 50 0 0 0.18 0.18 {}
T {odd branch} -60 170 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 260 0 0 {name=M7 W=1.0 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 230 0 1 {name=l25 lab=o}
C {devices/lab_pin.sym} 20 290 0 1 {name=l26 lab=in}
C {devices/lab_pin.sym} 20 260 0 1 {name=l27 lab=vss}
C {devices/lab_pin.sym} -20 260 0 0 {name=l28 lab=vdd}
T {always-on pass gate: delay of M1} -60 310 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 340 260 0 0 {name=M8 W=3.3 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 360 290 0 1 {name=l29 lab=o}
C {devices/lab_pin.sym} 360 230 0 1 {name=l30 lab=in}
C {devices/lab_pin.sym} 360 260 0 1 {name=l31 lab=vdd}
C {devices/lab_pin.sym} 320 260 0 0 {name=l32 lab=vss}
T {always-on pass gate, P/N 3.3} 280 310 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 680 260 0 0 {name=M9 W=2.4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 700 230 0 1 {name=l33 lab=cko}
C {devices/lab_pin.sym} 700 290 0 1 {name=l34 lab=vss}
C {devices/lab_pin.sym} 700 260 0 1 {name=l35 lab=vss}
C {devices/lab_pin.sym} 660 260 0 0 {name=l36 lab=o}
T {a fifth above cke for the demux ckb load} 620 310 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1020 260 0 0 {name=M10 W=5.3 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1040 290 0 1 {name=l37 lab=cko}
C {devices/lab_pin.sym} 1040 230 0 1 {name=l38 lab=vdd}
C {devices/lab_pin.sym} 1040 260 0 1 {name=l39 lab=vdd}
C {devices/lab_pin.sym} 1000 260 0 0 {name=l40 lab=o}
T {narrow p: cko rises one UI after cke} 960 310 0 0 0.18 0.18 {}
T {cross-coupled keepers align the two branches} -60 430 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 520 0 0 {name=M11 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 490 0 1 {name=l41 lab=o}
C {devices/lab_pin.sym} 20 550 0 1 {name=l42 lab=vss}
C {devices/lab_pin.sym} 20 520 0 1 {name=l43 lab=vss}
C {devices/lab_pin.sym} -20 520 0 0 {name=l44 lab=a}
T {weak: pulls o to the complement of a} -60 570 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 340 520 0 0 {name=M12 W=1.39 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 360 550 0 1 {name=l45 lab=o}
C {devices/lab_pin.sym} 360 490 0 1 {name=l46 lab=vdd}
C {devices/lab_pin.sym} 360 520 0 1 {name=l47 lab=vdd}
C {devices/lab_pin.sym} 320 520 0 0 {name=l48 lab=a}
T {P/N 3.3: equal rise and fall delay} 280 570 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 680 520 0 0 {name=M13 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 700 490 0 1 {name=l49 lab=a}
C {devices/lab_pin.sym} 700 550 0 1 {name=l50 lab=vss}
C {devices/lab_pin.sym} 700 520 0 1 {name=l51 lab=vss}
C {devices/lab_pin.sym} 660 520 0 0 {name=l52 lab=o}
T {weak, matches} 620 570 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1020 520 0 0 {name=M14 W=1.39 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1040 550 0 1 {name=l53 lab=a}
C {devices/lab_pin.sym} 1040 490 0 1 {name=l54 lab=vdd}
C {devices/lab_pin.sym} 1040 520 0 1 {name=l55 lab=vdd}
C {devices/lab_pin.sym} 1000 520 0 0 {name=l56 lab=o}
T {P/N 3.3: equal rise and fall delay} 960 570 0 0 0.18 0.18 {}
C {devices/capa.sym} 0 780 0 0 {name=C1 m=1 value=12f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} 0 750 0 1 {name=l57 lab=cke}
C {devices/lab_pin.sym} 0 810 0 1 {name=l58 lab=vss}
T {wire estimate 120 um met2 to slicer_e, 12 fF} -60 830 0 0 0.18 0.18 {}
C {devices/capa.sym} 340 780 0 0 {name=C2 m=1 value=12f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} 340 750 0 1 {name=l59 lab=ck4ref}
C {devices/lab_pin.sym} 340 810 0 1 {name=l60 lab=vss}
T {wire estimate 120 um met2 to demux, 12 fF} 280 830 0 0 0.18 0.18 {}
C {devices/capa.sym} 680 780 0 0 {name=C3 m=1 value=12f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} 680 750 0 1 {name=l61 lab=cko}
C {devices/lab_pin.sym} 680 810 0 1 {name=l62 lab=vss}
T {wire estimate 120 um met2 to slicer_o and demux, 12 fF} 620 830 0 0 0.18 0.18 {}
C {devices/ipin.sym} -300 -200 0 0 {name=p1 lab=in}
C {devices/opin.sym} -300 -160 0 0 {name=p2 lab=cke}
C {devices/opin.sym} -300 -120 0 0 {name=p3 lab=cko}
C {devices/opin.sym} -300 -80 0 0 {name=p4 lab=ck4ref}
C {devices/iopin.sym} -300 -40 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} -300 0 0 0 {name=p6 lab=vss}
