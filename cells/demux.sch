v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {divide by 2 on ck, synchronous reset to ck4 high} -60 -90 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 20 30 0 1 {name=l2 lab=nor_p}
C {devices/lab_pin.sym} 20 0 0 1 {name=l3 lab=vdd}
C {devices/lab_pin.sym} -20 0 0 0 {name=l4 lab=ck4b}
T {series pair of a NOR, twice minimum} -60 50 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 340 0 0 0 {name=M2 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 360 -30 0 1 {name=l5 lab=nor_p}
C {devices/lab_pin.sym} 360 30 0 1 {name=l6 lab=toggle}
C {devices/lab_pin.sym} 360 0 0 1 {name=l7 lab=vdd}
C {devices/lab_pin.sym} 320 0 0 0 {name=l8 lab=rst}
T {series pair of a NOR, twice minimum} 280 50 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 680 0 0 0 {name=M3 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 700 -30 0 1 {name=l9 lab=toggle}
C {devices/lab_pin.sym} 700 30 0 1 {name=l10 lab=vss}
C {devices/lab_pin.sym} 700 0 0 1 {name=l11 lab=vss}
C {devices/lab_pin.sym} 660 0 0 0 {name=l12 lab=ck4b}
T {minimum} 620 50 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1020 0 0 0 {name=M4 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1040 -30 0 1 {name=l13 lab=toggle}
C {devices/lab_pin.sym} 1040 30 0 1 {name=l14 lab=vss}
C {devices/lab_pin.sym} 1040 0 0 1 {name=l15 lab=vss}
C {devices/lab_pin.sym} 1000 0 0 0 {name=l16 lab=rst}
T {minimum} 960 50 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1360 0 0 0 {name=M5 W=1.47 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1380 -30 0 1 {name=l17 lab=div_store}
C {devices/lab_pin.sym} 1380 30 0 1 {name=l18 lab=toggle}
C {devices/lab_pin.sym} 1380 0 0 1 {name=l19 lab=vss}
C {devices/lab_pin.sym} 1340 0 0 0 {name=l20 lab=ckb}
T {master pass gate, open while ck is low; width sets the ck load} 1300 50 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 0 0 0 {name=M6 W=1.47 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 -30 0 1 {name=l21 lab=toggle}
C {devices/lab_pin.sym} 1720 30 0 1 {name=l22 lab=div_store}
C {devices/lab_pin.sym} 1720 0 0 1 {name=l23 lab=vdd}
C {devices/lab_pin.sym} 1680 0 0 0 {name=l24 lab=ck}
T {same width as the NMOS} 1640 50 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 2040 0 0 0 {name=M7 W=1.26 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2060 -30 0 1 {name=l25 lab=vdd}
C {devices/lab_pin.sym} 2060 30 0 1 {name=l26 lab=div_out}
C {devices/lab_pin.sym} 2060 0 0 1 {name=l27 lab=vdd}
C {devices/lab_pin.sym} 2020 0 0 0 {name=l28 lab=div_store}
T {P/N 3 for equal edges} 1980 50 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 260 0 0 {name=M8 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 230 0 1 {name=l29 lab=div_out}
C {devices/lab_pin.sym} 20 290 0 1 {name=l30 lab=vss}
C {devices/lab_pin.sym} 20 260 0 1 {name=l31 lab=vss}
C {devices/lab_pin.sym} -20 260 0 0 {name=l32 lab=div_store}
T {drives the slave pass gate} -60 310 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 340 260 0 0 {name=M9 W=1.89 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 360 230 0 1 {name=l33 lab=ck4_store}
C {devices/lab_pin.sym} 360 290 0 1 {name=l34 lab=div_out}
C {devices/lab_pin.sym} 360 260 0 1 {name=l35 lab=vss}
C {devices/lab_pin.sym} 320 260 0 0 {name=l36 lab=ck}
T {slave pass gate, drives the 5 fF ck4b driver gate} 280 310 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 680 260 0 0 {name=M10 W=1.89 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 700 230 0 1 {name=l37 lab=div_out}
C {devices/lab_pin.sym} 700 290 0 1 {name=l38 lab=ck4_store}
C {devices/lab_pin.sym} 700 260 0 1 {name=l39 lab=vdd}
C {devices/lab_pin.sym} 660 260 0 0 {name=l40 lab=ckb}
T {pass gates: ck and ckb 4.2 um of gate each, clkbuf skew as tuned} 620 310 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1020 260 0 0 {name=M11 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1040 230 0 1 {name=l41 lab=ck4_store}
C {devices/lab_pin.sym} 1040 290 0 1 {name=l42 lab=div_out}
C {devices/lab_pin.sym} 1040 260 0 1 {name=l43 lab=vss}
C {devices/lab_pin.sym} 1000 260 0 0 {name=l44 lab=rst}
T {opens the slave in reset: ck4 high at the operating point} 960 310 0 0 0.18 0.18 {}
T {word clock drivers} -60 690 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 780 0 0 {name=M12 W=2.52 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 750 0 1 {name=l45 lab=vdd}
C {devices/lab_pin.sym} 20 810 0 1 {name=l46 lab=ck4b}
C {devices/lab_pin.sym} 20 780 0 1 {name=l47 lab=vdd}
C {devices/lab_pin.sym} -20 780 0 0 {name=l48 lab=ck4_store}
T {ten latch clock gates, the ck4 driver and the NOR, 20 fF} -60 830 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 340 780 0 0 {name=M13 W=0.76 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 360 750 0 1 {name=l49 lab=ck4b}
C {devices/lab_pin.sym} 360 810 0 1 {name=l50 lab=vss}
C {devices/lab_pin.sym} 360 780 0 1 {name=l51 lab=vss}
C {devices/lab_pin.sym} 320 780 0 0 {name=l52 lab=ck4_store}
T {P/N 3.3 as in clkbuf} 280 830 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 680 780 0 0 {name=M14 W=4.2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 700 750 0 1 {name=l53 lab=vdd}
C {devices/lab_pin.sym} 700 810 0 1 {name=l54 lab=ck4}
C {devices/lab_pin.sym} 700 780 0 1 {name=l55 lab=vdd}
C {devices/lab_pin.sym} 660 780 0 0 {name=l56 lab=ck4b}
T {ten latch clock gates, wire and des4to16, 20 fF} 620 830 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1020 780 0 0 {name=M15 W=1.26 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1040 750 0 1 {name=l57 lab=ck4}
C {devices/lab_pin.sym} 1040 810 0 1 {name=l58 lab=vss}
C {devices/lab_pin.sym} 1040 780 0 1 {name=l59 lab=vss}
C {devices/lab_pin.sym} 1000 780 0 0 {name=l60 lab=ck4b}
T {P/N 3.3 as in clkbuf} 960 830 0 0 0.18 0.18 {}
C {devices/capa.sym} 1360 780 0 0 {name=C1 m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1360 750 0 1 {name=l61 lab=ck4}
C {devices/lab_pin.sym} 1360 810 0 1 {name=l62 lab=vss}
T {wire estimate 100 um met2 to des4to16, 10 fF} 1300 830 0 0 0.18 0.18 {}
T {even bit moved onto ckb, mid-way in its 2 UI} -60 1210 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1300 0 0 {name=M16 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1270 0 1 {name=l63 lab=even_m}
C {devices/lab_pin.sym} 20 1330 0 1 {name=l64 lab=de}
C {devices/lab_pin.sym} 20 1300 0 1 {name=l65 lab=vss}
C {devices/lab_pin.sym} -20 1300 0 0 {name=l66 lab=ck}
T {master pass gate, open while ck is high, minimum} -60 1350 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 340 1300 0 0 {name=M17 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 360 1270 0 1 {name=l67 lab=de}
C {devices/lab_pin.sym} 360 1330 0 1 {name=l68 lab=even_m}
C {devices/lab_pin.sym} 360 1300 0 1 {name=l69 lab=vdd}
C {devices/lab_pin.sym} 320 1300 0 0 {name=l70 lab=ckb}
T {minimum: light load on de} 280 1350 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 680 1300 0 0 {name=M18 W=1.26 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 700 1270 0 1 {name=l71 lab=vdd}
C {devices/lab_pin.sym} 700 1330 0 1 {name=l72 lab=even_mb}
C {devices/lab_pin.sym} 700 1300 0 1 {name=l73 lab=vdd}
C {devices/lab_pin.sym} 660 1300 0 0 {name=l74 lab=even_m}
T {P/N 3 for equal edges} 620 1350 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1020 1300 0 0 {name=M19 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1040 1270 0 1 {name=l75 lab=even_mb}
C {devices/lab_pin.sym} 1040 1330 0 1 {name=l76 lab=vss}
C {devices/lab_pin.sym} 1040 1300 0 1 {name=l77 lab=vss}
C {devices/lab_pin.sym} 1000 1300 0 0 {name=l78 lab=even_m}
T {drives the slave pass gate} 960 1350 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1360 1300 0 0 {name=M20 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1380 1270 0 1 {name=l79 lab=even_store}
C {devices/lab_pin.sym} 1380 1330 0 1 {name=l80 lab=even_mb}
C {devices/lab_pin.sym} 1380 1300 0 1 {name=l81 lab=vss}
C {devices/lab_pin.sym} 1340 1300 0 0 {name=l82 lab=ckb}
T {slave pass gate, open while ck is low, minimum} 1300 1350 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 1300 0 0 {name=M21 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 1270 0 1 {name=l83 lab=even_mb}
C {devices/lab_pin.sym} 1720 1330 0 1 {name=l84 lab=even_store}
C {devices/lab_pin.sym} 1720 1300 0 1 {name=l85 lab=vdd}
C {devices/lab_pin.sym} 1680 1300 0 0 {name=l86 lab=ck}
T {minimum} 1640 1350 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 2040 1300 0 0 {name=M22 W=1.26 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2060 1270 0 1 {name=l87 lab=vdd}
C {devices/lab_pin.sym} 2060 1330 0 1 {name=l88 lab=even}
C {devices/lab_pin.sym} 2060 1300 0 1 {name=l89 lab=vdd}
C {devices/lab_pin.sym} 2020 1300 0 0 {name=l90 lab=even_store}
T {P/N 3 for equal edges} 1980 1350 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1560 0 0 {name=M23 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1530 0 1 {name=l91 lab=even}
C {devices/lab_pin.sym} 20 1590 0 1 {name=l92 lab=vss}
C {devices/lab_pin.sym} 20 1560 0 1 {name=l93 lab=vss}
C {devices/lab_pin.sym} -20 1560 0 0 {name=l94 lab=even_store}
T {drives even_b and the q0 latch} -60 1610 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 340 1560 0 0 {name=M24 W=1.26 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 360 1530 0 1 {name=l95 lab=vdd}
C {devices/lab_pin.sym} 360 1590 0 1 {name=l96 lab=even_b}
C {devices/lab_pin.sym} 360 1560 0 1 {name=l97 lab=vdd}
C {devices/lab_pin.sym} 320 1560 0 0 {name=l98 lab=even}
T {P/N 3 for equal edges} 280 1610 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 680 1560 0 0 {name=M25 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 700 1530 0 1 {name=l99 lab=even_b}
C {devices/lab_pin.sym} 700 1590 0 1 {name=l100 lab=vss}
C {devices/lab_pin.sym} 700 1560 0 1 {name=l101 lab=vss}
C {devices/lab_pin.sym} 660 1560 0 0 {name=l102 lab=even}
T {minimum} 620 1610 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1020 1560 0 0 {name=M26 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1040 1530 0 1 {name=l103 lab=vdd}
C {devices/lab_pin.sym} 1040 1590 0 1 {name=l104 lab=odd_b}
C {devices/lab_pin.sym} 1040 1560 0 1 {name=l105 lab=vdd}
C {devices/lab_pin.sym} 1000 1560 0 0 {name=l106 lab=do}
T {P/N 2: do carries about the load of de} 960 1610 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1360 1560 0 0 {name=M27 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1380 1530 0 1 {name=l107 lab=odd_b}
C {devices/lab_pin.sym} 1380 1590 0 1 {name=l108 lab=vss}
C {devices/lab_pin.sym} 1380 1560 0 1 {name=l109 lab=vss}
C {devices/lab_pin.sym} 1340 1560 0 0 {name=l110 lab=do}
T {minimum} 1300 1610 0 0 0.18 0.18 {}
T {word register q0 (earliest bit): ck4 high, low, high} -60 1990 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2080 0 0 {name=M28 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 2050 0 1 {name=l111 lab=vdd}
C {devices/lab_pin.sym} 20 2110 0 1 {name=l112 lab=q0_1_p}
C {devices/lab_pin.sym} 20 2080 0 1 {name=l113 lab=vdd}
C {devices/lab_pin.sym} -20 2080 0 0 {name=l114 lab=even}
T {data PMOS, twice minimum as two are in series} -60 2130 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 340 2080 0 0 {name=M29 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 360 2050 0 1 {name=l115 lab=q0_1_p}
C {devices/lab_pin.sym} 360 2110 0 1 {name=l116 lab=q0_1}
C {devices/lab_pin.sym} 360 2080 0 1 {name=l117 lab=vdd}
C {devices/lab_pin.sym} 320 2080 0 0 {name=l118 lab=ck4b}
T {clock PMOS, as the data PMOS} 280 2130 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 680 2080 0 0 {name=M30 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 700 2050 0 1 {name=l119 lab=q0_1}
C {devices/lab_pin.sym} 700 2110 0 1 {name=l120 lab=q0_1_n}
C {devices/lab_pin.sym} 700 2080 0 1 {name=l121 lab=vss}
C {devices/lab_pin.sym} 660 2080 0 0 {name=l122 lab=ck4}
T {clock NMOS, minimum} 620 2130 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1020 2080 0 0 {name=M31 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1040 2050 0 1 {name=l123 lab=q0_1_n}
C {devices/lab_pin.sym} 1040 2110 0 1 {name=l124 lab=vss}
C {devices/lab_pin.sym} 1040 2080 0 1 {name=l125 lab=vss}
C {devices/lab_pin.sym} 1000 2080 0 0 {name=l126 lab=even}
T {data NMOS, minimum} 960 2130 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1360 2080 0 0 {name=M32 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1380 2050 0 1 {name=l127 lab=vdd}
C {devices/lab_pin.sym} 1380 2110 0 1 {name=l128 lab=q0_2_p}
C {devices/lab_pin.sym} 1380 2080 0 1 {name=l129 lab=vdd}
C {devices/lab_pin.sym} 1340 2080 0 0 {name=l130 lab=q0_1}
T {data PMOS, twice minimum as two are in series} 1300 2130 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 2080 0 0 {name=M33 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 2050 0 1 {name=l131 lab=q0_2_p}
C {devices/lab_pin.sym} 1720 2110 0 1 {name=l132 lab=q0_2}
C {devices/lab_pin.sym} 1720 2080 0 1 {name=l133 lab=vdd}
C {devices/lab_pin.sym} 1680 2080 0 0 {name=l134 lab=ck4}
T {clock PMOS, as the data PMOS} 1640 2130 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 2040 2080 0 0 {name=M34 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2060 2050 0 1 {name=l135 lab=q0_2}
C {devices/lab_pin.sym} 2060 2110 0 1 {name=l136 lab=q0_2_n}
C {devices/lab_pin.sym} 2060 2080 0 1 {name=l137 lab=vss}
C {devices/lab_pin.sym} 2020 2080 0 0 {name=l138 lab=ck4b}
T {clock NMOS, minimum} 1980 2130 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2340 0 0 {name=M35 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 2310 0 1 {name=l139 lab=q0_2_n}
C {devices/lab_pin.sym} 20 2370 0 1 {name=l140 lab=vss}
C {devices/lab_pin.sym} 20 2340 0 1 {name=l141 lab=vss}
C {devices/lab_pin.sym} -20 2340 0 0 {name=l142 lab=q0_1}
T {data NMOS, minimum} -60 2390 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 340 2340 0 0 {name=M36 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 360 2310 0 1 {name=l143 lab=vdd}
C {devices/lab_pin.sym} 360 2370 0 1 {name=l144 lab=q0_3_p}
C {devices/lab_pin.sym} 360 2340 0 1 {name=l145 lab=vdd}
C {devices/lab_pin.sym} 320 2340 0 0 {name=l146 lab=q0_2}
T {data PMOS, twice minimum as two are in series} 280 2390 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 680 2340 0 0 {name=M37 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 700 2310 0 1 {name=l147 lab=q0_3_p}
C {devices/lab_pin.sym} 700 2370 0 1 {name=l148 lab=q0_3}
C {devices/lab_pin.sym} 700 2340 0 1 {name=l149 lab=vdd}
C {devices/lab_pin.sym} 660 2340 0 0 {name=l150 lab=ck4b}
T {clock PMOS, as the data PMOS} 620 2390 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1020 2340 0 0 {name=M38 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1040 2310 0 1 {name=l151 lab=q0_3}
C {devices/lab_pin.sym} 1040 2370 0 1 {name=l152 lab=q0_3_n}
C {devices/lab_pin.sym} 1040 2340 0 1 {name=l153 lab=vss}
C {devices/lab_pin.sym} 1000 2340 0 0 {name=l154 lab=ck4}
T {clock NMOS, minimum} 960 2390 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1360 2340 0 0 {name=M39 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1380 2310 0 1 {name=l155 lab=q0_3_n}
C {devices/lab_pin.sym} 1380 2370 0 1 {name=l156 lab=vss}
C {devices/lab_pin.sym} 1380 2340 0 1 {name=l157 lab=vss}
C {devices/lab_pin.sym} 1340 2340 0 0 {name=l158 lab=q0_2}
T {data NMOS, minimum} 1300 2390 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 2340 0 0 {name=M40 W=1.26 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 2310 0 1 {name=l159 lab=vdd}
C {devices/lab_pin.sym} 1720 2370 0 1 {name=l160 lab=q0}
C {devices/lab_pin.sym} 1720 2340 0 1 {name=l161 lab=vdd}
C {devices/lab_pin.sym} 1680 2340 0 0 {name=l162 lab=q0_3}
T {P/N 3 for equal edges} 1640 2390 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 2040 2340 0 0 {name=M41 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2060 2310 0 1 {name=l163 lab=q0}
C {devices/lab_pin.sym} 2060 2370 0 1 {name=l164 lab=vss}
C {devices/lab_pin.sym} 2060 2340 0 1 {name=l165 lab=vss}
C {devices/lab_pin.sym} 2020 2340 0 0 {name=l166 lab=q0_3}
T {drives 5 fF of wire and des4to16} 1980 2390 0 0 0.18 0.18 {}
T {word register q1: ck4 high, low, high} -60 2770 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2860 0 0 {name=M42 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 2830 0 1 {name=l167 lab=vdd}
C {devices/lab_pin.sym} 20 2890 0 1 {name=l168 lab=q1_1_p}
C {devices/lab_pin.sym} 20 2860 0 1 {name=l169 lab=vdd}
C {devices/lab_pin.sym} -20 2860 0 0 {name=l170 lab=do}
T {data PMOS, twice minimum as two are in series} -60 2910 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 340 2860 0 0 {name=M43 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 360 2830 0 1 {name=l171 lab=q1_1_p}
C {devices/lab_pin.sym} 360 2890 0 1 {name=l172 lab=q1_1}
C {devices/lab_pin.sym} 360 2860 0 1 {name=l173 lab=vdd}
C {devices/lab_pin.sym} 320 2860 0 0 {name=l174 lab=ck4b}
T {clock PMOS, as the data PMOS} 280 2910 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 680 2860 0 0 {name=M44 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 700 2830 0 1 {name=l175 lab=q1_1}
C {devices/lab_pin.sym} 700 2890 0 1 {name=l176 lab=q1_1_n}
C {devices/lab_pin.sym} 700 2860 0 1 {name=l177 lab=vss}
C {devices/lab_pin.sym} 660 2860 0 0 {name=l178 lab=ck4}
T {clock NMOS, minimum} 620 2910 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1020 2860 0 0 {name=M45 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1040 2830 0 1 {name=l179 lab=q1_1_n}
C {devices/lab_pin.sym} 1040 2890 0 1 {name=l180 lab=vss}
C {devices/lab_pin.sym} 1040 2860 0 1 {name=l181 lab=vss}
C {devices/lab_pin.sym} 1000 2860 0 0 {name=l182 lab=do}
T {data NMOS, minimum} 960 2910 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1360 2860 0 0 {name=M46 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1380 2830 0 1 {name=l183 lab=vdd}
C {devices/lab_pin.sym} 1380 2890 0 1 {name=l184 lab=q1_2_p}
C {devices/lab_pin.sym} 1380 2860 0 1 {name=l185 lab=vdd}
C {devices/lab_pin.sym} 1340 2860 0 0 {name=l186 lab=q1_1}
T {data PMOS, twice minimum as two are in series} 1300 2910 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 2860 0 0 {name=M47 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 2830 0 1 {name=l187 lab=q1_2_p}
C {devices/lab_pin.sym} 1720 2890 0 1 {name=l188 lab=q1_2}
C {devices/lab_pin.sym} 1720 2860 0 1 {name=l189 lab=vdd}
C {devices/lab_pin.sym} 1680 2860 0 0 {name=l190 lab=ck4}
T {clock PMOS, as the data PMOS} 1640 2910 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 2040 2860 0 0 {name=M48 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2060 2830 0 1 {name=l191 lab=q1_2}
C {devices/lab_pin.sym} 2060 2890 0 1 {name=l192 lab=q1_2_n}
C {devices/lab_pin.sym} 2060 2860 0 1 {name=l193 lab=vss}
C {devices/lab_pin.sym} 2020 2860 0 0 {name=l194 lab=ck4b}
T {clock NMOS, minimum} 1980 2910 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 3120 0 0 {name=M49 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 3090 0 1 {name=l195 lab=q1_2_n}
C {devices/lab_pin.sym} 20 3150 0 1 {name=l196 lab=vss}
C {devices/lab_pin.sym} 20 3120 0 1 {name=l197 lab=vss}
C {devices/lab_pin.sym} -20 3120 0 0 {name=l198 lab=q1_1}
T {data NMOS, minimum} -60 3170 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 340 3120 0 0 {name=M50 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 360 3090 0 1 {name=l199 lab=vdd}
C {devices/lab_pin.sym} 360 3150 0 1 {name=l200 lab=q1_3_p}
C {devices/lab_pin.sym} 360 3120 0 1 {name=l201 lab=vdd}
C {devices/lab_pin.sym} 320 3120 0 0 {name=l202 lab=q1_2}
T {data PMOS, twice minimum as two are in series} 280 3170 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 680 3120 0 0 {name=M51 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 700 3090 0 1 {name=l203 lab=q1_3_p}
C {devices/lab_pin.sym} 700 3150 0 1 {name=l204 lab=q1_3}
C {devices/lab_pin.sym} 700 3120 0 1 {name=l205 lab=vdd}
C {devices/lab_pin.sym} 660 3120 0 0 {name=l206 lab=ck4b}
T {clock PMOS, as the data PMOS} 620 3170 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1020 3120 0 0 {name=M52 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1040 3090 0 1 {name=l207 lab=q1_3}
C {devices/lab_pin.sym} 1040 3150 0 1 {name=l208 lab=q1_3_n}
C {devices/lab_pin.sym} 1040 3120 0 1 {name=l209 lab=vss}
C {devices/lab_pin.sym} 1000 3120 0 0 {name=l210 lab=ck4}
T {clock NMOS, minimum} 960 3170 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1360 3120 0 0 {name=M53 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1380 3090 0 1 {name=l211 lab=q1_3_n}
C {devices/lab_pin.sym} 1380 3150 0 1 {name=l212 lab=vss}
C {devices/lab_pin.sym} 1380 3120 0 1 {name=l213 lab=vss}
C {devices/lab_pin.sym} 1340 3120 0 0 {name=l214 lab=q1_2}
T {data NMOS, minimum} 1300 3170 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 3120 0 0 {name=M54 W=1.26 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 3090 0 1 {name=l215 lab=vdd}
C {devices/lab_pin.sym} 1720 3150 0 1 {name=l216 lab=q1}
C {devices/lab_pin.sym} 1720 3120 0 1 {name=l217 lab=vdd}
C {devices/lab_pin.sym} 1680 3120 0 0 {name=l218 lab=q1_3}
T {P/N 3 for equal edges} 1640 3170 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 2040 3120 0 0 {name=M55 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2060 3090 0 1 {name=l219 lab=q1}
C {devices/lab_pin.sym} 2060 3150 0 1 {name=l220 lab=vss}
C {devices/lab_pin.sym} 2060 3120 0 1 {name=l221 lab=vss}
C {devices/lab_pin.sym} 2020 3120 0 0 {name=l222 lab=q1_3}
T {drives 5 fF of wire and des4to16} 1980 3170 0 0 0.18 0.18 {}
T {word register q2: ck4 low, high} -60 3550 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 3640 0 0 {name=M56 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 3610 0 1 {name=l223 lab=vdd}
C {devices/lab_pin.sym} 20 3670 0 1 {name=l224 lab=q2_1_p}
C {devices/lab_pin.sym} 20 3640 0 1 {name=l225 lab=vdd}
C {devices/lab_pin.sym} -20 3640 0 0 {name=l226 lab=even_b}
T {data PMOS, twice minimum as two are in series} -60 3690 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 340 3640 0 0 {name=M57 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 360 3610 0 1 {name=l227 lab=q2_1_p}
C {devices/lab_pin.sym} 360 3670 0 1 {name=l228 lab=q2_1}
C {devices/lab_pin.sym} 360 3640 0 1 {name=l229 lab=vdd}
C {devices/lab_pin.sym} 320 3640 0 0 {name=l230 lab=ck4}
T {clock PMOS, as the data PMOS} 280 3690 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 680 3640 0 0 {name=M58 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 700 3610 0 1 {name=l231 lab=q2_1}
C {devices/lab_pin.sym} 700 3670 0 1 {name=l232 lab=q2_1_n}
C {devices/lab_pin.sym} 700 3640 0 1 {name=l233 lab=vss}
C {devices/lab_pin.sym} 660 3640 0 0 {name=l234 lab=ck4b}
T {clock NMOS, minimum} 620 3690 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1020 3640 0 0 {name=M59 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1040 3610 0 1 {name=l235 lab=q2_1_n}
C {devices/lab_pin.sym} 1040 3670 0 1 {name=l236 lab=vss}
C {devices/lab_pin.sym} 1040 3640 0 1 {name=l237 lab=vss}
C {devices/lab_pin.sym} 1000 3640 0 0 {name=l238 lab=even_b}
T {data NMOS, minimum} 960 3690 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1360 3640 0 0 {name=M60 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1380 3610 0 1 {name=l239 lab=vdd}
C {devices/lab_pin.sym} 1380 3670 0 1 {name=l240 lab=q2_2_p}
C {devices/lab_pin.sym} 1380 3640 0 1 {name=l241 lab=vdd}
C {devices/lab_pin.sym} 1340 3640 0 0 {name=l242 lab=q2_1}
T {data PMOS, twice minimum as two are in series} 1300 3690 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 3640 0 0 {name=M61 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 3610 0 1 {name=l243 lab=q2_2_p}
C {devices/lab_pin.sym} 1720 3670 0 1 {name=l244 lab=q2_2}
C {devices/lab_pin.sym} 1720 3640 0 1 {name=l245 lab=vdd}
C {devices/lab_pin.sym} 1680 3640 0 0 {name=l246 lab=ck4b}
T {clock PMOS, as the data PMOS} 1640 3690 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 2040 3640 0 0 {name=M62 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2060 3610 0 1 {name=l247 lab=q2_2}
C {devices/lab_pin.sym} 2060 3670 0 1 {name=l248 lab=q2_2_n}
C {devices/lab_pin.sym} 2060 3640 0 1 {name=l249 lab=vss}
C {devices/lab_pin.sym} 2020 3640 0 0 {name=l250 lab=ck4}
T {clock NMOS, minimum} 1980 3690 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 3900 0 0 {name=M63 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 3870 0 1 {name=l251 lab=q2_2_n}
C {devices/lab_pin.sym} 20 3930 0 1 {name=l252 lab=vss}
C {devices/lab_pin.sym} 20 3900 0 1 {name=l253 lab=vss}
C {devices/lab_pin.sym} -20 3900 0 0 {name=l254 lab=q2_1}
T {data NMOS, minimum} -60 3950 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 340 3900 0 0 {name=M64 W=1.26 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 360 3870 0 1 {name=l255 lab=vdd}
C {devices/lab_pin.sym} 360 3930 0 1 {name=l256 lab=q2}
C {devices/lab_pin.sym} 360 3900 0 1 {name=l257 lab=vdd}
C {devices/lab_pin.sym} 320 3900 0 0 {name=l258 lab=q2_2}
T {P/N 3 for equal edges} 280 3950 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 680 3900 0 0 {name=M65 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 700 3870 0 1 {name=l259 lab=q2}
C {devices/lab_pin.sym} 700 3930 0 1 {name=l260 lab=vss}
C {devices/lab_pin.sym} 700 3900 0 1 {name=l261 lab=vss}
C {devices/lab_pin.sym} 660 3900 0 0 {name=l262 lab=q2_2}
T {drives 5 fF of wire and des4to16} 620 3950 0 0 0.18 0.18 {}
T {word register q3 (latest bit): ck4 low, high} -60 4330 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 4420 0 0 {name=M66 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 4390 0 1 {name=l263 lab=vdd}
C {devices/lab_pin.sym} 20 4450 0 1 {name=l264 lab=q3_1_p}
C {devices/lab_pin.sym} 20 4420 0 1 {name=l265 lab=vdd}
C {devices/lab_pin.sym} -20 4420 0 0 {name=l266 lab=odd_b}
T {data PMOS, twice minimum as two are in series} -60 4470 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 340 4420 0 0 {name=M67 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 360 4390 0 1 {name=l267 lab=q3_1_p}
C {devices/lab_pin.sym} 360 4450 0 1 {name=l268 lab=q3_1}
C {devices/lab_pin.sym} 360 4420 0 1 {name=l269 lab=vdd}
C {devices/lab_pin.sym} 320 4420 0 0 {name=l270 lab=ck4}
T {clock PMOS, as the data PMOS} 280 4470 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 680 4420 0 0 {name=M68 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 700 4390 0 1 {name=l271 lab=q3_1}
C {devices/lab_pin.sym} 700 4450 0 1 {name=l272 lab=q3_1_n}
C {devices/lab_pin.sym} 700 4420 0 1 {name=l273 lab=vss}
C {devices/lab_pin.sym} 660 4420 0 0 {name=l274 lab=ck4b}
T {clock NMOS, minimum} 620 4470 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1020 4420 0 0 {name=M69 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1040 4390 0 1 {name=l275 lab=q3_1_n}
C {devices/lab_pin.sym} 1040 4450 0 1 {name=l276 lab=vss}
C {devices/lab_pin.sym} 1040 4420 0 1 {name=l277 lab=vss}
C {devices/lab_pin.sym} 1000 4420 0 0 {name=l278 lab=odd_b}
T {data NMOS, minimum} 960 4470 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1360 4420 0 0 {name=M70 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1380 4390 0 1 {name=l279 lab=vdd}
C {devices/lab_pin.sym} 1380 4450 0 1 {name=l280 lab=q3_2_p}
C {devices/lab_pin.sym} 1380 4420 0 1 {name=l281 lab=vdd}
C {devices/lab_pin.sym} 1340 4420 0 0 {name=l282 lab=q3_1}
T {data PMOS, twice minimum as two are in series} 1300 4470 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 4420 0 0 {name=M71 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 4390 0 1 {name=l283 lab=q3_2_p}
C {devices/lab_pin.sym} 1720 4450 0 1 {name=l284 lab=q3_2}
C {devices/lab_pin.sym} 1720 4420 0 1 {name=l285 lab=vdd}
C {devices/lab_pin.sym} 1680 4420 0 0 {name=l286 lab=ck4b}
T {clock PMOS, as the data PMOS} 1640 4470 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 2040 4420 0 0 {name=M72 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2060 4390 0 1 {name=l287 lab=q3_2}
C {devices/lab_pin.sym} 2060 4450 0 1 {name=l288 lab=q3_2_n}
C {devices/lab_pin.sym} 2060 4420 0 1 {name=l289 lab=vss}
C {devices/lab_pin.sym} 2020 4420 0 0 {name=l290 lab=ck4}
T {clock NMOS, minimum} 1980 4470 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 4680 0 0 {name=M73 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 4650 0 1 {name=l291 lab=q3_2_n}
C {devices/lab_pin.sym} 20 4710 0 1 {name=l292 lab=vss}
C {devices/lab_pin.sym} 20 4680 0 1 {name=l293 lab=vss}
C {devices/lab_pin.sym} -20 4680 0 0 {name=l294 lab=q3_1}
T {data NMOS, minimum} -60 4730 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 340 4680 0 0 {name=M74 W=1.26 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 360 4650 0 1 {name=l295 lab=vdd}
C {devices/lab_pin.sym} 360 4710 0 1 {name=l296 lab=q3}
C {devices/lab_pin.sym} 360 4680 0 1 {name=l297 lab=vdd}
C {devices/lab_pin.sym} 320 4680 0 0 {name=l298 lab=q3_2}
T {P/N 3 for equal edges} 280 4730 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 680 4680 0 0 {name=M75 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 700 4650 0 1 {name=l299 lab=q3}
C {devices/lab_pin.sym} 700 4710 0 1 {name=l300 lab=vss}
C {devices/lab_pin.sym} 700 4680 0 1 {name=l301 lab=vss}
C {devices/lab_pin.sym} 660 4680 0 0 {name=l302 lab=q3_2}
T {drives 5 fF of wire and des4to16} 620 4730 0 0 0.18 0.18 {}
T {output wire estimates} -60 5110 0 0 0.3 0.3 {}
C {devices/capa.sym} 0 5200 0 0 {name=C2 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 0 5170 0 1 {name=l303 lab=q0}
C {devices/lab_pin.sym} 0 5230 0 1 {name=l304 lab=vss}
T {wire estimate 50 um met2 to des4to16, 5 fF} -60 5250 0 0 0.18 0.18 {}
C {devices/capa.sym} 340 5200 0 0 {name=C3 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 340 5170 0 1 {name=l305 lab=q1}
C {devices/lab_pin.sym} 340 5230 0 1 {name=l306 lab=vss}
T {wire estimate 50 um met2 to des4to16, 5 fF} 280 5250 0 0 0.18 0.18 {}
C {devices/capa.sym} 680 5200 0 0 {name=C4 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 680 5170 0 1 {name=l307 lab=q2}
C {devices/lab_pin.sym} 680 5230 0 1 {name=l308 lab=vss}
T {wire estimate 50 um met2 to des4to16, 5 fF} 620 5250 0 0 0.18 0.18 {}
C {devices/capa.sym} 1020 5200 0 0 {name=C5 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1020 5170 0 1 {name=l309 lab=q3}
C {devices/lab_pin.sym} 1020 5230 0 1 {name=l310 lab=vss}
T {wire estimate 50 um met2 to des4to16, 5 fF} 960 5250 0 0 0.18 0.18 {}
C {devices/ipin.sym} -300 -200 0 0 {name=p1 lab=de}
C {devices/ipin.sym} -300 -160 0 0 {name=p2 lab=do}
C {devices/ipin.sym} -300 -120 0 0 {name=p3 lab=ck}
C {devices/ipin.sym} -300 -80 0 0 {name=p4 lab=ckb}
C {devices/ipin.sym} -300 -40 0 0 {name=p5 lab=rst}
C {devices/opin.sym} -300 0 0 0 {name=p6 lab=q3}
C {devices/opin.sym} -300 40 0 0 {name=p7 lab=q2}
C {devices/opin.sym} -300 80 0 0 {name=p8 lab=q1}
C {devices/opin.sym} -300 120 0 0 {name=p9 lab=q0}
C {devices/opin.sym} -300 160 0 0 {name=p10 lab=ck4}
C {devices/iopin.sym} -300 200 0 0 {name=p11 lab=vdd}
C {devices/iopin.sym} -300 240 0 0 {name=p12 lab=vss}
