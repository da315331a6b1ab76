v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -300 -200 0 0 {name=p1 lab=in}
C {devices/opin.sym} -300 -160 0 0 {name=p2 lab=out}
C {devices/iopin.sym} -300 -120 0 0 {name=p3 lab=vdd}
C {devices/iopin.sym} -300 -80 0 0 {name=p4 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=MP1 W=3.76 L=0.42 nf=1 mult=40 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 30 0 1 {name=l1 lab=out}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l2 lab=vdd}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 lab=in}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {W 3.76 puts the trip point at
VDD/2; L 0.42 keeps out linear to
+350 mV} -60 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 260 0 0 {name=MN1 W=1 L=0.15 nf=1 mult=40 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 230 0 1 {name=l5 lab=out}
C {devices/lab_pin.sym} 20 290 0 1 {name=l6 lab=vss}
C {devices/lab_pin.sym} -20 260 0 0 {name=l7 lab=in}
C {devices/lab_pin.sym} 20 260 0 1 {name=l8 lab=vss}
T {40 units, 2.9 mA: R_in 49 ohm at
tt, 39 to 65 ohm at the corners} -60 305 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 500 0 0 0 {name=RF W=1.41 L=2.6 model=res_high_po spiceprefix=X mult=4}
C {devices/lab_pin.sym} 500 -30 0 1 {name=l9 lab=out}
C {devices/lab_pin.sym} 500 30 0 1 {name=l10 lab=in}
C {devices/lab_pin.sym} 480 0 0 0 {name=l11 lab=vss}
T {2.6 um units: the drawn inverters
carry no nrd or nrs, so R_in at ff
reaches 38 ohm only from this length} 440 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 0 0 0 {name=MPD W=3.76 L=0.42 nf=1 mult=3 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1020 30 0 1 {name=l12 lab=vdd}
C {devices/lab_pin.sym} 1020 -30 0 1 {name=l13 lab=vdd}
C {devices/lab_pin.sym} 980 0 0 0 {name=l14 lab=out}
C {devices/lab_pin.sym} 1020 0 0 1 {name=l15 lab=vdd}
T {three s2d input gates, drain on
the rail: one load per unit, as on
the copy} 940 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 260 0 0 {name=MND W=1 L=0.15 nf=1 mult=3 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1020 230 0 1 {name=l16 lab=vss}
C {devices/lab_pin.sym} 1020 290 0 1 {name=l17 lab=vss}
C {devices/lab_pin.sym} 980 260 0 0 {name=l18 lab=out}
C {devices/lab_pin.sym} 1020 260 0 1 {name=l19 lab=vss}
T {three s2d input gates, drain on
the rail: no current, no Miller
swing} 940 305 0 0 0.2 0.2 {}
T {Inverter shunt-feedback stage, R_in = R_F/(1+|A|). LVT pair in every inverter of
the front end: even-order terms cancel} -300 -320 0 0 0.2 0.2 {}
