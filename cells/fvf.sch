v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -300 -200 0 0 {name=p1 lab=in}
C {devices/opin.sym} -300 -160 0 0 {name=p2 lab=out}
C {devices/ipin.sym} -300 -120 0 0 {name=p3 lab=vb}
C {devices/iopin.sym} -300 -80 0 0 {name=p4 lab=vdd}
C {devices/iopin.sym} -300 -40 0 0 {name=p5 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=M1 W=40 L=0.35 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 30 0 1 {name=l1 lab=x}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l2 lab=out}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 lab=in}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=out}
T {follower: 40 um at 57 uA gives Vsg
0.43 V; own well at out} -60 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 0 0 0 {name=M2 W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 30 0 1 {name=l5 lab=out}
C {devices/lab_pin.sym} 520 -30 0 1 {name=l6 lab=vdd}
C {devices/lab_pin.sym} 480 0 0 0 {name=l7 lab=x}
C {devices/lab_pin.sym} 520 0 0 1 {name=l8 lab=vdd}
T {shunt: Vsg near 1 V holds x 0.55 V
under out} 440 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=M3 W=1 L=0.5 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 270 0 1 {name=l9 lab=x}
C {devices/lab_pin.sym} 20 330 0 1 {name=l10 lab=vss}
C {devices/lab_pin.sym} -20 300 0 0 {name=l11 lab=nb}
C {devices/lab_pin.sym} 20 300 0 1 {name=l12 lab=vss}
T {sink: 4 x the mirror, 57 uA
through M1} -60 345 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 300 0 0 {name=M4 W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 270 0 1 {name=l13 lab=nb}
C {devices/lab_pin.sym} 520 330 0 1 {name=l14 lab=vss}
C {devices/lab_pin.sym} 480 300 0 0 {name=l15 lab=nb}
C {devices/lab_pin.sym} 520 300 0 1 {name=l16 lab=vss}
T {mirror diode for the vbp current} 440 345 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 0 0 0 {name=M5 W=1.5 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 30 0 1 {name=l17 lab=nb}
C {devices/lab_pin.sym} 1020 -30 0 1 {name=l18 lab=vdd}
C {devices/lab_pin.sym} 980 0 0 0 {name=l19 lab=vb}
C {devices/lab_pin.sym} 1020 0 0 1 {name=l20 lab=vdd}
T {vbp unit scaled to W 1.5 at L 0.5:
12.5 uA} 940 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 300 0 0 {name=CC model=cap_mim_m3_1 W=5.4 L=5.4 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1000 270 0 1 {name=l21 lab=vdd}
C {devices/lab_pin.sym} 1000 330 0 1 {name=l22 lab=x}
T {60 fF makes x the dominant pole:
1.5% overshoot into 10 fF} 940 345 0 0 0.2 0.2 {}
T {Flipped voltage follower, about 0.43 V up} -300 -320 0 0 0.2 0.2 {}
