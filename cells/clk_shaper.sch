v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 0 0 0 {name=p1 lab=inp}
C {devices/ipin.sym} -400 40 0 0 {name=p2 lab=inn}
C {devices/opin.sym} -400 80 0 0 {name=p3 lab=out}
C {devices/opin.sym} -400 120 0 0 {name=p4 lab=outb}
C {devices/iopin.sym} -400 160 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} -400 200 0 0 {name=p6 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MNB W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=trip}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=trip}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=vss}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {shorted unit inverter: its trip point biases both gates} -60 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 480 0 0 0 {name=MPB W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 500 30 0 0 {name=l5 lab=trip}
C {devices/lab_pin.sym} 460 0 0 0 {name=l6 lab=trip}
C {devices/lab_pin.sym} 500 -30 0 0 {name=l7 lab=vdd}
C {devices/lab_pin.sym} 500 0 0 0 {name=l8 lab=vdd}
T {p twice n for a trip point near VDD/2} 420 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 960 0 0 0 {name=CB model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 960 -30 0 0 {name=l9 lab=trip}
C {devices/lab_pin.sym} 960 30 0 0 {name=l10 lab=vss}
T {50 fF MIM holds the replica node} 900 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1440 0 0 0 {name=CCp model=cap_mim_m3_1 W=9.85 L=9.85 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1440 -30 0 0 {name=l11 lab=inp}
C {devices/lab_pin.sym} 1440 30 0 0 {name=l12 lab=gatep}
T {200 fF MIM against about 15 fF at the gate} 1380 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} 1920 0 0 0 {name=RBp W=0.35 L=1.4 model=res_xhigh_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1920 -30 0 0 {name=l13 lab=gatep}
C {devices/lab_pin.sym} 1920 30 0 0 {name=l14 lab=trip}
C {devices/lab_pin.sym} 1900 0 0 0 {name=l15 lab=vss}
T {10 kohm: 80 MHz corner with CC, 9 deg lead, settles in 20 ns} 1860 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 0 0 0 {name=MN1p W=1 L=0.15 nf=1 mult=3 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 -30 0 0 {name=l16 lab=firstp}
C {devices/lab_pin.sym} 2380 0 0 0 {name=l17 lab=gatep}
C {devices/lab_pin.sym} 2420 30 0 0 {name=l18 lab=vss}
C {devices/lab_pin.sym} 2420 0 0 0 {name=l19 lab=vss}
T {three units: gm into the transimpedance stage} 2340 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 260 0 0 {name=MP1p W=2 L=0.15 nf=1 mult=3 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 290 0 0 {name=l20 lab=firstp}
C {devices/lab_pin.sym} -20 260 0 0 {name=l21 lab=gatep}
C {devices/lab_pin.sym} 20 230 0 0 {name=l22 lab=vdd}
C {devices/lab_pin.sym} 20 260 0 0 {name=l23 lab=vdd}
T {p twice n for a trip point near VDD/2} -60 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 480 260 0 0 {name=MN2p W=1 L=0.15 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 500 230 0 0 {name=l24 lab=secondp}
C {devices/lab_pin.sym} 460 260 0 0 {name=l25 lab=firstp}
C {devices/lab_pin.sym} 500 290 0 0 {name=l26 lab=vss}
C {devices/lab_pin.sym} 500 260 0 0 {name=l27 lab=vss}
T {two units with 20 kohm shunt feedback, gain about 4} 420 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 960 260 0 0 {name=MP2p W=2 L=0.15 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 290 0 0 {name=l28 lab=secondp}
C {devices/lab_pin.sym} 940 260 0 0 {name=l29 lab=firstp}
C {devices/lab_pin.sym} 980 230 0 0 {name=l30 lab=vdd}
C {devices/lab_pin.sym} 980 260 0 0 {name=l31 lab=vdd}
T {p twice n for a trip point near VDD/2} 900 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} 1440 260 0 0 {name=RS2p W=0.35 L=2.8 model=res_xhigh_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1440 230 0 0 {name=l32 lab=firstp}
C {devices/lab_pin.sym} 1440 290 0 0 {name=l33 lab=secondp}
C {devices/lab_pin.sym} 1420 260 0 0 {name=l34 lab=vss}
T {20 kohm feedback keeps this stage fast and at its trip point} 1380 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1920 260 0 0 {name=MN3p W=1 L=0.15 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1940 230 0 0 {name=l35 lab=thirdp}
C {devices/lab_pin.sym} 1900 260 0 0 {name=l36 lab=secondp}
C {devices/lab_pin.sym} 1940 290 0 0 {name=l37 lab=vss}
C {devices/lab_pin.sym} 1940 260 0 0 {name=l38 lab=vss}
T {two units square the edges} 1860 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 260 0 0 {name=MP3p W=2 L=0.15 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 290 0 0 {name=l39 lab=thirdp}
C {devices/lab_pin.sym} 2380 260 0 0 {name=l40 lab=secondp}
C {devices/lab_pin.sym} 2420 230 0 0 {name=l41 lab=vdd}
C {devices/lab_pin.sym} 2420 260 0 0 {name=l42 lab=vdd}
T {p twice n for a trip point near VDD/2} 2340 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 520 0 0 {name=MN4p W=1 L=0.15 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 490 0 0 {name=l43 lab=out}
C {devices/lab_pin.sym} -20 520 0 0 {name=l44 lab=thirdp}
C {devices/lab_pin.sym} 20 550 0 0 {name=l45 lab=vss}
C {devices/lab_pin.sym} 20 520 0 0 {name=l46 lab=vss}
T {four units drive clkbuf's input and the wire} -60 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 480 520 0 0 {name=MP4p W=2 L=0.15 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 500 550 0 0 {name=l47 lab=out}
C {devices/lab_pin.sym} 460 520 0 0 {name=l48 lab=thirdp}
C {devices/lab_pin.sym} 500 490 0 0 {name=l49 lab=vdd}
C {devices/lab_pin.sym} 500 520 0 0 {name=l50 lab=vdd}
T {p twice n for a trip point near VDD/2} 420 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 960 520 0 0 {name=CCn model=cap_mim_m3_1 W=9.85 L=9.85 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 960 490 0 0 {name=l51 lab=inn}
C {devices/lab_pin.sym} 960 550 0 0 {name=l52 lab=gaten}
T {200 fF MIM against about 15 fF at the gate} 900 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} 1440 520 0 0 {name=RBn W=0.35 L=1.4 model=res_xhigh_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1440 490 0 0 {name=l53 lab=gaten}
C {devices/lab_pin.sym} 1440 550 0 0 {name=l54 lab=trip}
C {devices/lab_pin.sym} 1420 520 0 0 {name=l55 lab=vss}
T {10 kohm: 80 MHz corner with CC, 9 deg lead, settles in 20 ns} 1380 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1920 520 0 0 {name=MN1n W=1 L=0.15 nf=1 mult=3 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1940 490 0 0 {name=l56 lab=firstn}
C {devices/lab_pin.sym} 1900 520 0 0 {name=l57 lab=gaten}
C {devices/lab_pin.sym} 1940 550 0 0 {name=l58 lab=vss}
C {devices/lab_pin.sym} 1940 520 0 0 {name=l59 lab=vss}
T {three units: gm into the transimpedance stage} 1860 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 520 0 0 {name=MP1n W=2 L=0.15 nf=1 mult=3 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 550 0 0 {name=l60 lab=firstn}
C {devices/lab_pin.sym} 2380 520 0 0 {name=l61 lab=gaten}
C {devices/lab_pin.sym} 2420 490 0 0 {name=l62 lab=vdd}
C {devices/lab_pin.sym} 2420 520 0 0 {name=l63 lab=vdd}
T {p twice n for a trip point near VDD/2} 2340 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 780 0 0 {name=MN2n W=1 L=0.15 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 750 0 0 {name=l64 lab=secondn}
C {devices/lab_pin.sym} -20 780 0 0 {name=l65 lab=firstn}
C {devices/lab_pin.sym} 20 810 0 0 {name=l66 lab=vss}
C {devices/lab_pin.sym} 20 780 0 0 {name=l67 lab=vss}
T {two units with 20 kohm shunt feedback, gain about 4} -60 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 480 780 0 0 {name=MP2n W=2 L=0.15 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 500 810 0 0 {name=l68 lab=secondn}
C {devices/lab_pin.sym} 460 780 0 0 {name=l69 lab=firstn}
C {devices/lab_pin.sym} 500 750 0 0 {name=l70 lab=vdd}
C {devices/lab_pin.sym} 500 780 0 0 {name=l71 lab=vdd}
T {p twice n for a trip point near VDD/2} 420 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} 960 780 0 0 {name=RS2n W=0.35 L=2.8 model=res_xhigh_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 960 750 0 0 {name=l72 lab=firstn}
C {devices/lab_pin.sym} 960 810 0 0 {name=l73 lab=secondn}
C {devices/lab_pin.sym} 940 780 0 0 {name=l74 lab=vss}
T {20 kohm feedback keeps this stage fast and at its trip point} 900 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1440 780 0 0 {name=MN3n W=1 L=0.15 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1460 750 0 0 {name=l75 lab=thirdn}
C {devices/lab_pin.sym} 1420 780 0 0 {name=l76 lab=secondn}
C {devices/lab_pin.sym} 1460 810 0 0 {name=l77 lab=vss}
C {devices/lab_pin.sym} 1460 780 0 0 {name=l78 lab=vss}
T {two units square the edges} 1380 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1920 780 0 0 {name=MP3n W=2 L=0.15 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1940 810 0 0 {name=l79 lab=thirdn}
C {devices/lab_pin.sym} 1900 780 0 0 {name=l80 lab=secondn}
C {devices/lab_pin.sym} 1940 750 0 0 {name=l81 lab=vdd}
C {devices/lab_pin.sym} 1940 780 0 0 {name=l82 lab=vdd}
T {p twice n for a trip point near VDD/2} 1860 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 780 0 0 {name=MN4n W=1 L=0.15 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 750 0 0 {name=l83 lab=outb}
C {devices/lab_pin.sym} 2380 780 0 0 {name=l84 lab=thirdn}
C {devices/lab_pin.sym} 2420 810 0 0 {name=l85 lab=vss}
C {devices/lab_pin.sym} 2420 780 0 0 {name=l86 lab=vss}
T {four units drive clkbuf's input and the wire} 2340 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1040 0 0 {name=MP4n W=2 L=0.15 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1070 0 0 {name=l87 lab=outb}
C {devices/lab_pin.sym} -20 1040 0 0 {name=l88 lab=thirdn}
C {devices/lab_pin.sym} 20 1010 0 0 {name=l89 lab=vdd}
C {devices/lab_pin.sym} 20 1040 0 0 {name=l90 lab=vdd}
T {p twice n for a trip point near VDD/2} -60 1100 0 0 0.2 0.2 {}
C {devices/capa.sym} 480 1040 0 0 {name=CWout m=1 value=5f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} 480 1010 0 0 {name=l91 lab=out}
C {devices/lab_pin.sym} 480 1070 0 0 {name=l92 lab=vss}
T {wire estimate 50 um met2 to clkbuf, 5 fF} 420 1100 0 0 0.2 0.2 {}
C {devices/capa.sym} 960 1040 0 0 {name=CWoutb m=1 value=5f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} 960 1010 0 0 {name=l93 lab=outb}
C {devices/lab_pin.sym} 960 1070 0 0 {name=l94 lab=vss}
T {wire estimate 50 um met2 to clkbuf, 5 fF} 900 1100 0 0 0.2 0.2 {}
