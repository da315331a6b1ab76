v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {input stage} -60 -90 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=x}
C {devices/lab_pin.sym} 20 30 0 1 {name=l2 lab=vss}
C {devices/lab_pin.sym} 20 0 0 1 {name=l3 lab=vss}
C {devices/lab_pin.sym} -20 0 0 0 {name=l4 lab=in}
T {about 5 fF on the clk_shaper output} -60 50 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 340 0 0 0 {name=M2 W=2.77 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 360 30 0 1 {name=l5 lab=x}
C {devices/lab_pin.sym} 360 -30 0 1 {name=l6 lab=vdd}
C {devices/lab_pin.sym} 360 0 0 1 {name=l7 lab=vdd}
C {devices/lab_pin.sym} 320 0 0 0 {name=l8 lab=in}
T {P/N 3.3: equal rise and fall delay} 280 50 0 0 0.18 0.18 {}
T {even branch} -60 170 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 260 0 0 {name=M3 W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 230 0 1 {name=l9 lab=e1}
C {devices/lab_pin.sym} 20 290 0 1 {name=l10 lab=vss}
C {devices/lab_pin.sym} 20 260 0 1 {name=l11 lab=vss}
C {devices/lab_pin.sym} -20 260 0 0 {name=l12 lab=x}
T {narrow: delay equal to the pass gate, skew under 2 ps} -60 310 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 340 260 0 0 {name=M4 W=1.65 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 360 290 0 1 {name=l13 lab=e1}
C {devices/lab_pin.sym} 360 230 0 1 {name=l14 lab=vdd}
C {devices/lab_pin.sym} 360 260 0 1 {name=l15 lab=vdd}
C {devices/lab_pin.sym} 320 260 0 0 {name=l16 lab=x}
T {P/N 3.3: equal rise and fall delay} 280 310 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 680 260 0 0 {name=M5 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 700 230 0 1 {name=l17 lab=e2}
C {devices/lab_pin.sym} 700 290 0 1 {name=l18 lab=vss}
C {devices/lab_pin.sym} 700 260 0 1 {name=l19 lab=vss}
C {devices/lab_pin.sym} 660 260 0 0 {name=l20 lab=e1}
T {fan-out 4 into the two final drivers} 620 310 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1020 260 0 0 {name=M6 W=3.3 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1040 290 0 1 {name=l21 lab=e2}
C {devices/lab_pin.sym} 1040 230 0 1 {name=l22 lab=vdd}
C {devices/lab_pin.sym} 1040 260 0 1 {name=l23 lab=vdd}
C {devices/lab_pin.sym} 1000 260 0 0 {name=l24 lab=e1}
T {P/N 3.3: equal rise and fall delay} 960 310 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1360 260 0 0 {name=M7 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1380 230 0 1 {name=l25 lab=cke}
C {devices/lab_pin.sym} 1380 290 0 1 {name=l26 lab=vss}
C {devices/lab_pin.sym} 1380 260 0 1 {name=l27 lab=vss}
C {devices/lab_pin.sym} 1340 260 0 0 {name=l28 lab=e2}
T {slicer clk, 8 fF, plus wire: 50 ps edges} 1300 310 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 260 0 0 {name=M8 W=6.6 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 290 0 1 {name=l29 lab=cke}
C {devices/lab_pin.sym} 1720 230 0 1 {name=l30 lab=vdd}
C {devices/lab_pin.sym} 1720 260 0 1 {name=l31 lab=vdd}
C {devices/lab_pin.sym} 1680 260 0 0 {name=l32 lab=e2}
T {P/N 3.3: equal rise and fall delay} 1640 310 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 520 0 0 {name=M9 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 490 0 1 {name=l33 lab=ck4ref}
C {devices/lab_pin.sym} 20 550 0 1 {name=l34 lab=vss}
C {devices/lab_pin.sym} 20 520 0 1 {name=l35 lab=vss}
C {devices/lab_pin.sym} -20 520 0 0 {name=l36 lab=e2}
T {copy of cke for the demux ck} -60 570 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 340 520 0 0 {name=M10 W=6.6 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 360 550 0 1 {name=l37 lab=ck4ref}
C {devices/lab_pin.sym} 360 490 0 1 {name=l38 lab=vdd}
C {devices/lab_pin.sym} 360 520 0 1 {name=l39 lab=vdd}
C {devices/lab_pin.sym} 320 520 0 0 {name=l40 lab=e2}
T {P/N 3.3: equal rise and fall delay} 280 570 0 0 0.18 0.18 {}
C {devices/capa.sym} 680 520 0 0 {name=C1 m=1 value=12f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 680 490 0 1 {name=l41 lab=cke}
C {devices/lab_pin.sym} 680 550 0 1 {name=l42 lab=vss}
T {wire estimate 120 um met2 to slicer_e, 12 fF} 620 570 0 0 0.18 0.18 {}
C {devices/capa.sym} 1020 520 0 0 {name=C2 m=1 value=12f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1020 490 0 1 {name=l43 lab=ck4ref}
C {devices/lab_pin.sym} 1020 550 0 1 {name=l44 lab=vss}
T {wire estimate 120 um met2 to demux, 12 fF} 960 570 0 0 0.18 0.18 {}
T {odd branch} -60 690 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 780 0 0 {name=M11 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 750 0 1 {name=l45 lab=o1}
C {devices/lab_pin.sym} 20 810 0 1 {name=l46 lab=x}
C {devices/lab_pin.sym} 20 780 0 1 {name=l47 lab=vss}
C {devices/lab_pin.sym} -20 780 0 0 {name=l48 lab=vdd}
T {always-on pass gate: delay of one inverter} -60 830 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 340 780 0 0 {name=M12 W=3.3 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 360 810 0 1 {name=l49 lab=o1}
C {devices/lab_pin.sym} 360 750 0 1 {name=l50 lab=x}
C {devices/lab_pin.sym} 360 780 0 1 {name=l51 lab=vdd}
C {devices/lab_pin.sym} 320 780 0 0 {name=l52 lab=vss}
T {always-on pass gate, P/N as the inverters} 280 830 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 680 780 0 0 {name=M13 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 700 750 0 1 {name=l53 lab=o2}
C {devices/lab_pin.sym} 700 810 0 1 {name=l54 lab=vss}
C {devices/lab_pin.sym} 700 780 0 1 {name=l55 lab=vss}
C {devices/lab_pin.sym} 660 780 0 0 {name=l56 lab=o1}
T {matches the even branch} 620 830 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1020 780 0 0 {name=M14 W=3.3 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1040 810 0 1 {name=l57 lab=o2}
C {devices/lab_pin.sym} 1040 750 0 1 {name=l58 lab=vdd}
C {devices/lab_pin.sym} 1040 780 0 1 {name=l59 lab=vdd}
C {devices/lab_pin.sym} 1000 780 0 0 {name=l60 lab=o1}
T {P/N 3.3: equal rise and fall delay} 960 830 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1360 780 0 0 {name=M15 W=2.4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1380 750 0 1 {name=l61 lab=cko}
C {devices/lab_pin.sym} 1380 810 0 1 {name=l62 lab=vss}
C {devices/lab_pin.sym} 1380 780 0 1 {name=l63 lab=vss}
C {devices/lab_pin.sym} 1340 780 0 0 {name=l64 lab=o2}
T {a fifth above cke for the demux ckb load} 1300 830 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 780 0 0 {name=M16 W=7.92 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 810 0 1 {name=l65 lab=cko}
C {devices/lab_pin.sym} 1720 750 0 1 {name=l66 lab=vdd}
C {devices/lab_pin.sym} 1720 780 0 1 {name=l67 lab=vdd}
C {devices/lab_pin.sym} 1680 780 0 0 {name=l68 lab=o2}
T {P/N 3.3: equal rise and fall delay} 1640 830 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1040 0 0 {name=M17 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1010 0 1 {name=l69 lab=ocopy}
C {devices/lab_pin.sym} 20 1070 0 1 {name=l70 lab=vss}
C {devices/lab_pin.sym} 20 1040 0 1 {name=l71 lab=vss}
C {devices/lab_pin.sym} -20 1040 0 0 {name=l72 lab=o2}
T {dummy: loads o2 as ck4ref loads e2} -60 1090 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 340 1040 0 0 {name=M18 W=6.6 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 360 1070 0 1 {name=l73 lab=ocopy}
C {devices/lab_pin.sym} 360 1010 0 1 {name=l74 lab=vdd}
C {devices/lab_pin.sym} 360 1040 0 1 {name=l75 lab=vdd}
C {devices/lab_pin.sym} 320 1040 0 0 {name=l76 lab=o2}
T {P/N 3.3: equal rise and fall delay} 280 1090 0 0 0.18 0.18 {}
C {devices/capa.sym} 680 1040 0 0 {name=C3 m=1 value=12f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 680 1010 0 1 {name=l77 lab=cko}
C {devices/lab_pin.sym} 680 1070 0 1 {name=l78 lab=vss}
T {wire estimate 120 um met2 to slicer_o and demux, 12 fF} 620 1090 0 0 0.18 0.18 {}
C {devices/capa.sym} 1020 1040 0 0 {name=C4 m=1 value=16f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1020 1010 0 1 {name=l79 lab=ocopy}
C {devices/lab_pin.sym} 1020 1070 0 1 {name=l80 lab=vss}
T {dummy load: wire and demux ck input of ck4ref} 960 1090 0 0 0.18 0.18 {}
T {cross-coupled keepers align the two branches} -60 1210 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1300 0 0 {name=M19 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1270 0 1 {name=l81 lab=o1}
C {devices/lab_pin.sym} 20 1330 0 1 {name=l82 lab=vss}
C {devices/lab_pin.sym} 20 1300 0 1 {name=l83 lab=vss}
C {devices/lab_pin.sym} -20 1300 0 0 {name=l84 lab=e1}
T {weak: pulls o1 to the complement of e1} -60 1350 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 340 1300 0 0 {name=M20 W=1.39 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 360 1330 0 1 {name=l85 lab=o1}
C {devices/lab_pin.sym} 360 1270 0 1 {name=l86 lab=vdd}
C {devices/lab_pin.sym} 360 1300 0 1 {name=l87 lab=vdd}
C {devices/lab_pin.sym} 320 1300 0 0 {name=l88 lab=e1}
T {P/N 3.3: equal rise and fall delay} 280 1350 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 680 1300 0 0 {name=M21 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 700 1270 0 1 {name=l89 lab=e1}
C {devices/lab_pin.sym} 700 1330 0 1 {name=l90 lab=vss}
C {devices/lab_pin.sym} 700 1300 0 1 {name=l91 lab=vss}
C {devices/lab_pin.sym} 660 1300 0 0 {name=l92 lab=o1}
T {weak, matches} 620 1350 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1020 1300 0 0 {name=M22 W=1.39 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1040 1330 0 1 {name=l93 lab=e1}
C {devices/lab_pin.sym} 1040 1270 0 1 {name=l94 lab=vdd}
C {devices/lab_pin.sym} 1040 1300 0 1 {name=l95 lab=vdd}
C {devices/lab_pin.sym} 1000 1300 0 0 {name=l96 lab=o1}
T {P/N 3.3: equal rise and fall delay} 960 1350 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1360 1300 0 0 {name=M23 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1380 1270 0 1 {name=l97 lab=o2}
C {devices/lab_pin.sym} 1380 1330 0 1 {name=l98 lab=vss}
C {devices/lab_pin.sym} 1380 1300 0 1 {name=l99 lab=vss}
C {devices/lab_pin.sym} 1340 1300 0 0 {name=l100 lab=e2}
T {weak: pulls o2 to the complement of e2} 1300 1350 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 1300 0 0 {name=M24 W=1.39 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 1330 0 1 {name=l101 lab=o2}
C {devices/lab_pin.sym} 1720 1270 0 1 {name=l102 lab=vdd}
C {devices/lab_pin.sym} 1720 1300 0 1 {name=l103 lab=vdd}
C {devices/lab_pin.sym} 1680 1300 0 0 {name=l104 lab=e2}
T {P/N 3.3: equal rise and fall delay} 1640 1350 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1560 0 0 {name=M25 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1530 0 1 {name=l105 lab=e2}
C {devices/lab_pin.sym} 20 1590 0 1 {name=l106 lab=vss}
C {devices/lab_pin.sym} 20 1560 0 1 {name=l107 lab=vss}
C {devices/lab_pin.sym} -20 1560 0 0 {name=l108 lab=o2}
T {weak, matches} -60 1610 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 340 1560 0 0 {name=M26 W=1.39 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 360 1590 0 1 {name=l109 lab=e2}
C {devices/lab_pin.sym} 360 1530 0 1 {name=l110 lab=vdd}
C {devices/lab_pin.sym} 360 1560 0 1 {name=l111 lab=vdd}
C {devices/lab_pin.sym} 320 1560 0 0 {name=l112 lab=o2}
T {P/N 3.3: equal rise and fall delay} 280 1610 0 0 0.18 0.18 {}
C {devices/ipin.sym} -300 -200 0 0 {name=p1 lab=in}
C {devices/opin.sym} -300 -160 0 0 {name=p2 lab=cke}
C {devices/opin.sym} -300 -120 0 0 {name=p3 lab=cko}
C {devices/opin.sym} -300 -80 0 0 {name=p4 lab=ck4ref}
C {devices/iopin.sym} -300 -40 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} -300 0 0 0 {name=p6 lab=vss}
