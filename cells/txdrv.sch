v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 0 0 0 {name=p1 lab=dp}
C {devices/ipin.sym} -400 40 0 0 {name=p2 lab=dn}
C {devices/ipin.sym} -400 80 0 0 {name=p3 lab=pp}
C {devices/ipin.sym} -400 120 0 0 {name=p4 lab=pn}
C {devices/iopin.sym} -400 160 0 0 {name=p5 lab=pad}
C {devices/ipin.sym} -400 200 0 0 {name=p6 lab=vbn}
C {devices/ipin.sym} -400 240 0 0 {name=p7 lab=vbp}
C {devices/iopin.sym} -400 280 0 0 {name=p8 lab=vdd}
C {devices/iopin.sym} -400 320 0 0 {name=p9 lab=vss}
T {current sources} -60 40.0 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200.0 0 0 {name=Msink W=4 L=0.5 nf=1 mult=20 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 170.0 0 0 {name=l1 lab=ntail}
C {devices/lab_pin.sym} -20 200.0 0 0 {name=l2 lab=vbn}
C {devices/lab_pin.sym} 20 230.0 0 0 {name=l3 lab=vss}
C {devices/lab_pin.sym} 20 200.0 0 0 {name=l4 lab=vss}
T {20 bias units, 2 mA} 40 240.0 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 200.0 0 0 {name=Msource W=12 L=0.5 nf=1 mult=20 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 230.0 0 0 {name=l5 lab=ptail}
C {devices/lab_pin.sym} 400 200.0 0 0 {name=l6 lab=vbp}
C {devices/lab_pin.sym} 440 170.0 0 0 {name=l7 lab=vdd}
C {devices/lab_pin.sym} 440 200.0 0 0 {name=l8 lab=vdd}
T {20 bias units, 2 mA} 460 240.0 0 0 0.2 0.2 {}
T {sink steering pair} -60 440.0 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 600.0 0 0 {name=Mnpad W=30 L=0.15 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 570.0 0 0 {name=l9 lab=pad}
C {devices/lab_pin.sym} -20 600.0 0 0 {name=l10 lab=dp}
C {devices/lab_pin.sym} 20 630.0 0 0 {name=l11 lab=ntail}
C {devices/lab_pin.sym} 20 600.0 0 0 {name=l12 lab=vss}
T {0.2 V drop at full current keeps the sink above 0.65 V} 40 640.0 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 600.0 0 0 {name=Mndum W=30 L=0.15 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 570.0 0 0 {name=l13 lab=ndum}
C {devices/lab_pin.sym} 400 600.0 0 0 {name=l14 lab=dn}
C {devices/lab_pin.sym} 440 630.0 0 0 {name=l15 lab=ntail}
C {devices/lab_pin.sym} 440 600.0 0 0 {name=l16 lab=vss}
T {same as the pad side} 460 640.0 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 840 600.0 0 0 {name=Mnhold W=30 L=0.15 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 860 570.0 0 0 {name=l17 lab=vdd}
C {devices/lab_pin.sym} 820 600.0 0 0 {name=l18 lab=vdd}
C {devices/lab_pin.sym} 860 630.0 0 0 {name=l19 lab=ndum}
C {devices/lab_pin.sym} 860 600.0 0 0 {name=l20 lab=vss}
T {follower holds ndum near VDD/2 at full sink current} 880 640.0 0 0 0.2 0.2 {}
T {source steering pair} -60 840.0 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1000.0 0 0 {name=Mppad W=60 L=0.15 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1030.0 0 0 {name=l21 lab=pad}
C {devices/lab_pin.sym} -20 1000.0 0 0 {name=l22 lab=pp}
C {devices/lab_pin.sym} 20 970.0 0 0 {name=l23 lab=ptail}
C {devices/lab_pin.sym} 20 1000.0 0 0 {name=l24 lab=ptail}
T {own n-well on ptail, 0.35 V drop at full current} 40 1040.0 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 1000.0 0 0 {name=Mpdum W=60 L=0.15 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 1030.0 0 0 {name=l25 lab=pdum}
C {devices/lab_pin.sym} 400 1000.0 0 0 {name=l26 lab=pn}
C {devices/lab_pin.sym} 440 970.0 0 0 {name=l27 lab=ptail}
C {devices/lab_pin.sym} 440 1000.0 0 0 {name=l28 lab=ptail}
T {same as the pad side} 460 1040.0 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 1000.0 0 0 {name=Mphold W=40 L=0.15 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 970.0 0 0 {name=l29 lab=pdum}
C {devices/lab_pin.sym} 820 1000.0 0 0 {name=l30 lab=pdum}
C {devices/lab_pin.sym} 860 1030.0 0 0 {name=l31 lab=vss}
C {devices/lab_pin.sym} 860 1000.0 0 0 {name=l32 lab=vss}
T {diode holds pdum near VDD/2 at full source current} 880 1040.0 0 0 0.2 0.2 {}
T {wire estimates} -60 1240.0 0 0 0.4 0.4 {}
C {devices/capa.sym} 0 1400.0 0 0 {name=Cwpad m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 0 1370.0 0 0 {name=l33 lab=pad}
C {devices/lab_pin.sym} 0 1430.0 0 0 {name=l34 lab=vss}
T {wire estimate 50 um met3 to the pad, 5 fF} 20 1440.0 0 0 0.2 0.2 {}
C {devices/capa.sym} 420 1400.0 0 0 {name=Cwn m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 420 1370.0 0 0 {name=l35 lab=ntail}
C {devices/lab_pin.sym} 420 1430.0 0 0 {name=l36 lab=vss}
T {wire estimate 30 um met1, 3 fF} 440 1440.0 0 0 0.2 0.2 {}
C {devices/capa.sym} 840 1400.0 0 0 {name=Cwp m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 840 1370.0 0 0 {name=l37 lab=ptail}
C {devices/lab_pin.sym} 840 1430.0 0 0 {name=l38 lab=vss}
T {wire estimate 30 um met1, 3 fF} 860 1440.0 0 0 0.2 0.2 {}
