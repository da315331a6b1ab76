v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -300 -200 0 0 {name=p1 lab=inm}
C {devices/ipin.sym} -300 -160 0 0 {name=p2 lab=inc}
C {devices/opin.sym} -300 -120 0 0 {name=p3 lab=outp}
C {devices/opin.sym} -300 -80 0 0 {name=p4 lab=outn}
C {devices/iopin.sym} -300 -40 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} -300 0 0 0 {name=p6 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=MPA W=3.76 L=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 30 0 1 {name=l1 lab=outp}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l2 lab=vdd}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 lab=inm}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {tia unit, so the trip points track} -60 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 260 0 0 {name=MNA W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 230 0 1 {name=l5 lab=outp}
C {devices/lab_pin.sym} 20 290 0 1 {name=l6 lab=vss}
C {devices/lab_pin.sym} -20 260 0 0 {name=l7 lab=inm}
C {devices/lab_pin.sym} 20 260 0 1 {name=l8 lab=vss}
T {A: stage into the sum, one unit of
71 uA} -60 305 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 0 0 0 {name=MPB W=3.76 L=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 520 30 0 1 {name=l9 lab=outp}
C {devices/lab_pin.sym} 520 -30 0 1 {name=l10 lab=vdd}
C {devices/lab_pin.sym} 480 0 0 0 {name=l11 lab=inc}
C {devices/lab_pin.sym} 520 0 0 1 {name=l12 lab=vdd}
T {tia unit, so the trip points track} 440 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 260 0 0 {name=MNB W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 520 230 0 1 {name=l13 lab=outp}
C {devices/lab_pin.sym} 520 290 0 1 {name=l14 lab=vss}
C {devices/lab_pin.sym} 480 260 0 0 {name=l15 lab=inc}
C {devices/lab_pin.sym} 520 260 0 1 {name=l16 lab=vss}
T {B: copy into the sum, size of A} 440 305 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 0 0 0 {name=MPC W=3.76 L=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1020 30 0 1 {name=l17 lab=outp}
C {devices/lab_pin.sym} 1020 -30 0 1 {name=l18 lab=vdd}
C {devices/lab_pin.sym} 980 0 0 0 {name=l19 lab=outp}
C {devices/lab_pin.sym} 1020 0 0 1 {name=l20 lab=vdd}
T {tia unit, so the trip points track} 940 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 260 0 0 {name=MNC W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1020 230 0 1 {name=l21 lab=outp}
C {devices/lab_pin.sym} 1020 290 0 1 {name=l22 lab=vss}
C {devices/lab_pin.sym} 980 260 0 0 {name=l23 lab=outp}
C {devices/lab_pin.sym} 1020 260 0 1 {name=l24 lab=vss}
T {C: shorted load of the sum, size
of A} 940 305 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 0 0 0 {name=MPD W=3.76 L=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1520 30 0 1 {name=l25 lab=outn}
C {devices/lab_pin.sym} 1520 -30 0 1 {name=l26 lab=vdd}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l27 lab=outp}
C {devices/lab_pin.sym} 1520 0 0 1 {name=l28 lab=vdd}
T {tia unit, so the trip points track} 1440 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 260 0 0 {name=MND W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1520 230 0 1 {name=l29 lab=outn}
C {devices/lab_pin.sym} 1520 290 0 1 {name=l30 lab=vss}
C {devices/lab_pin.sym} 1480 260 0 0 {name=l31 lab=outp}
C {devices/lab_pin.sym} 1520 260 0 1 {name=l32 lab=vss}
T {D: inverts the sum, size of A} 1440 305 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 0 0 0 {name=MPE W=3.76 L=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2020 30 0 1 {name=l33 lab=outn}
C {devices/lab_pin.sym} 2020 -30 0 1 {name=l34 lab=vdd}
C {devices/lab_pin.sym} 1980 0 0 0 {name=l35 lab=outn}
C {devices/lab_pin.sym} 2020 0 0 1 {name=l36 lab=vdd}
T {tia unit, so the trip points track} 1940 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2000 260 0 0 {name=MNE W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2020 230 0 1 {name=l37 lab=outn}
C {devices/lab_pin.sym} 2020 290 0 1 {name=l38 lab=vss}
C {devices/lab_pin.sym} 1980 260 0 0 {name=l39 lab=outn}
C {devices/lab_pin.sym} 2020 260 0 1 {name=l40 lab=vss}
T {E: shorted load of D, size of A} 1940 305 0 0 0.2 0.2 {}
T {Echo sums out at outp; outn is its inverse} -300 -320 0 0 0.2 0.2 {}
