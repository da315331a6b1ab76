v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 0 0 0 {name=p1 lab=inp}
C {devices/ipin.sym} -400 40 0 0 {name=p2 lab=inn}
C {devices/opin.sym} -400 80 0 0 {name=p3 lab=outp}
C {devices/opin.sym} -400 120 0 0 {name=p4 lab=outn}
C {devices/iopin.sym} -400 160 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} -400 200 0 0 {name=p6 lab=vss}
C {sky130_fd_pr/res_xhigh_po.sym} 0 0 0 0 {name=Rp W=1.41 L=1.66 model=res_xhigh_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l1 lab=inp}
C {devices/lab_pin.sym} 0 30 0 0 {name=l2 lab=outp}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 lab=vss}
T {2.5 kohm: 30 deg of lag at 500 MHz with the MOS capacitor and shaper input} -60 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 480 0 0 0 {name=MCp W=5.6 L=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 500 -30 0 1 {name=l4 lab=vss}
C {devices/lab_pin.sym} 500 30 0 1 {name=l5 lab=vss}
C {devices/lab_pin.sym} 500 0 0 1 {name=l6 lab=vss}
C {devices/lab_pin.sym} 460 0 0 0 {name=l7 lab=outp}
T {MOS capacitor, about 60 fF in inversion: its oxide moves against the resistor} 420 50 0 0 0.18 0.18 {}
C {devices/capa.sym} 960 0 0 0 {name=CWIp m=1 value=3f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} 960 -30 0 1 {name=l8 lab=inp}
C {devices/lab_pin.sym} 960 30 0 1 {name=l9 lab=vss}
T {wire estimate 30 um met2 from the follower, 3 fF} 900 50 0 0 0.18 0.18 {}
C {devices/capa.sym} 1440 0 0 0 {name=CWOp m=1 value=2f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} 1440 -30 0 1 {name=l10 lab=outp}
C {devices/lab_pin.sym} 1440 30 0 1 {name=l11 lab=vss}
T {wire estimate 20 um met1 to the shaper, 2 fF} 1380 50 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_xhigh_po.sym} 0 260 0 0 {name=Rn W=1.41 L=1.66 model=res_xhigh_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 230 0 0 {name=l12 lab=inn}
C {devices/lab_pin.sym} 0 290 0 0 {name=l13 lab=outn}
C {devices/lab_pin.sym} -20 260 0 0 {name=l14 lab=vss}
T {2.5 kohm: 30 deg of lag at 500 MHz with the MOS capacitor and shaper input} -60 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 480 260 0 0 {name=MCn W=5.6 L=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 500 230 0 1 {name=l15 lab=vss}
C {devices/lab_pin.sym} 500 290 0 1 {name=l16 lab=vss}
C {devices/lab_pin.sym} 500 260 0 1 {name=l17 lab=vss}
C {devices/lab_pin.sym} 460 260 0 0 {name=l18 lab=outn}
T {MOS capacitor, about 60 fF in inversion: its oxide moves against the resistor} 420 310 0 0 0.18 0.18 {}
C {devices/capa.sym} 960 260 0 0 {name=CWIn m=1 value=3f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} 960 230 0 1 {name=l19 lab=inn}
C {devices/lab_pin.sym} 960 290 0 1 {name=l20 lab=vss}
T {wire estimate 30 um met2 from the follower, 3 fF} 900 310 0 0 0.18 0.18 {}
C {devices/capa.sym} 1440 260 0 0 {name=CWOn m=1 value=2f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} 1440 230 0 1 {name=l21 lab=outn}
C {devices/lab_pin.sym} 1440 290 0 1 {name=l22 lab=vss}
T {wire estimate 20 um met1 to the shaper, 2 fF} 1380 310 0 0 0.18 0.18 {}
