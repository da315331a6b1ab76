v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 0 0 0 {name=p1 lab=iref}
C {devices/opin.sym} -400 40 0 0 {name=p2 lab=vbn}
C {devices/opin.sym} -400 80 0 0 {name=p3 lab=vbp}
C {devices/iopin.sym} -400 120 0 0 {name=p4 lab=vdd}
C {devices/iopin.sym} -400 160 0 0 {name=p5 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 0 0 0 {name=RISO W=1.41 L=7.7 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l1 lab=iref}
C {devices/lab_pin.sym} 0 30 0 0 {name=l2 lab=vbn}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 lab=vss}
T {2 kohm from the iref pin, filters the reference with CBN} -60 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 480 0 0 0 {name=MNREF W=4 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 500 -30 0 0 {name=l4 lab=vbn}
C {devices/lab_pin.sym} 460 0 0 0 {name=l5 lab=vbn}
C {devices/lab_pin.sym} 500 30 0 0 {name=l6 lab=vss}
C {devices/lab_pin.sym} 500 0 0 0 {name=l7 lab=vss}
T {unit nmos diode, 100 uA from iref sets vbn} 420 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 0 0 0 {name=MNP W=4 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 -30 0 0 {name=l8 lab=vbp}
C {devices/lab_pin.sym} 940 0 0 0 {name=l9 lab=vbn}
C {devices/lab_pin.sym} 980 30 0 0 {name=l10 lab=vss}
C {devices/lab_pin.sym} 980 0 0 0 {name=l11 lab=vss}
T {unit copy of iref, 100 uA into the pmos diode} 900 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1440 0 0 0 {name=MPREF W=12 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1460 30 0 0 {name=l12 lab=vbp}
C {devices/lab_pin.sym} 1420 0 0 0 {name=l13 lab=vbp}
C {devices/lab_pin.sym} 1460 -30 0 0 {name=l14 lab=vdd}
C {devices/lab_pin.sym} 1460 0 0 0 {name=l15 lab=vdd}
T {unit pmos diode, 100 uA sets vbp} 1380 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1920 0 0 0 {name=CBN model=cap_mim_m3_1 W=22.2 L=22.2 MF=4 spiceprefix=X}
C {devices/lab_pin.sym} 1920 -30 0 0 {name=l16 lab=vbn}
C {devices/lab_pin.sym} 1920 30 0 0 {name=l17 lab=vss}
T {4 pF MIM: driver kicks stay under 4 mV p-p on vbn} 1860 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2400 0 0 0 {name=CBP model=cap_mim_m3_1 W=22.2 L=22.2 MF=2 spiceprefix=X}
C {devices/lab_pin.sym} 2400 -30 0 0 {name=l18 lab=vdd}
C {devices/lab_pin.sym} 2400 30 0 0 {name=l19 lab=vbp}
T {2 pF MIM to vdd: driver kicks stay under 3 mV p-p on vbp} 2340 60 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 260 0 0 {name=CWvbn m=1 value=100f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} 0 230 0 0 {name=l20 lab=vbn}
C {devices/lab_pin.sym} 0 290 0 0 {name=l21 lab=vss}
T {wire estimate 1 mm met2 to every consumer, 100 fF} -60 320 0 0 0.2 0.2 {}
C {devices/capa.sym} 480 260 0 0 {name=CWvbp m=1 value=100f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} 480 230 0 0 {name=l22 lab=vbp}
C {devices/lab_pin.sym} 480 290 0 0 {name=l23 lab=vss}
T {wire estimate 1 mm met2 to every consumer, 100 fF} 420 320 0 0 0.2 0.2 {}
