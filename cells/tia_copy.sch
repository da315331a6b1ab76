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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=MP1 W=3.76 L=0.42 nf=1 mult=10 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 30 0 1 {name=l1 lab=out}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l2 lab=vdd}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 lab=in}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {quarter of tia: 10 of its 40 units} -60 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 260 0 0 {name=MN1 W=1 L=0.15 nf=1 mult=10 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 230 0 1 {name=l5 lab=out}
C {devices/lab_pin.sym} 20 290 0 1 {name=l6 lab=vss}
C {devices/lab_pin.sym} -20 260 0 0 {name=l7 lab=in}
C {devices/lab_pin.sym} 20 260 0 1 {name=l8 lab=vss}
T {quarter of tia: 10 of its 40 units} -60 305 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 500 0 0 0 {name=RF W=1.41 L=2.6 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 500 -30 0 1 {name=l9 lab=out}
C {devices/lab_pin.sym} 500 30 0 1 {name=l10 lab=in}
C {devices/lab_pin.sym} 480 0 0 0 {name=l11 lab=vss}
T {one of the tia's four R_F units: 4
x R_F} 440 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_generic_po.sym} 1000 0 0 0 {name=RS W=1 L=1.28 model=res_generic_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1000 -30 0 1 {name=l12 lab=in}
C {devices/lab_pin.sym} 1000 30 0 1 {name=l13 lab=ref}
T {62 ohm: with the reference's 138
ohm, the 200 ohm quarter-scale
line; 10 units balance the copy's
speed at ss and ff} 940 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 0 0 0 {name=MP2 W=3.76 L=0.42 nf=1 mult=10 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1520 30 0 1 {name=l14 lab=ref}
C {devices/lab_pin.sym} 1520 -30 0 1 {name=l15 lab=vdd}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l16 lab=ref}
C {devices/lab_pin.sym} 1520 0 0 1 {name=l17 lab=vdd}
T {shorted load of the reference, 138
ohm at tt} 1440 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 260 0 0 {name=MN2 W=1 L=0.15 nf=1 mult=10 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1520 230 0 1 {name=l18 lab=ref}
C {devices/lab_pin.sym} 1520 290 0 1 {name=l19 lab=vss}
C {devices/lab_pin.sym} 1480 260 0 0 {name=l20 lab=ref}
C {devices/lab_pin.sym} 1520 260 0 1 {name=l21 lab=vss}
T {shorted load of the reference, 138
ohm at tt} 1440 305 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 0 0 0 {name=MP3 W=3.76 L=0.42 nf=1 mult=11 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2020 30 0 1 {name=l22 lab=ref}
C {devices/lab_pin.sym} 2020 -30 0 1 {name=l23 lab=vdd}
C {devices/lab_pin.sym} 1980 0 0 0 {name=l24 lab=half}
C {devices/lab_pin.sym} 2020 0 0 1 {name=l25 lab=vdd}
T {11 over 10 units, gain 1: ref = 2
trip - VDD/2 cancels the line's
offset at s2d} 1940 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2000 260 0 0 {name=MN3 W=1 L=0.15 nf=1 mult=11 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2020 230 0 1 {name=l26 lab=ref}
C {devices/lab_pin.sym} 2020 290 0 1 {name=l27 lab=vss}
C {devices/lab_pin.sym} 1980 260 0 0 {name=l28 lab=half}
C {devices/lab_pin.sym} 2020 260 0 1 {name=l29 lab=vss}
T {11 over 10 units, gain 1: ref = 2
trip - VDD/2 cancels the line's
offset at s2d} 1940 305 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} 2500 0 0 0 {name=RD1 W=0.69 L=14 model=res_xhigh_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2500 -30 0 1 {name=l30 lab=vdd}
C {devices/lab_pin.sym} 2500 30 0 1 {name=l31 lab=half}
C {devices/lab_pin.sym} 2480 0 0 0 {name=l32 lab=vss}
T {40 kohm: VDD/2 as at the line's
far end, 22 uA} 2440 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} 2500 260 0 0 {name=RD2 W=0.69 L=14 model=res_xhigh_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2500 230 0 1 {name=l33 lab=half}
C {devices/lab_pin.sym} 2500 290 0 1 {name=l34 lab=vss}
C {devices/lab_pin.sym} 2480 260 0 0 {name=l35 lab=vss}
T {matched to RD1} 2440 305 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3000 0 0 0 {name=CH1 model=cap_mim_m3_1 W=12 L=12 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 3000 -30 0 1 {name=l36 lab=vdd}
C {devices/lab_pin.sym} 3000 30 0 1 {name=l37 lab=half}
T {300 fF holds half against the Cgd
kick of MP3/MN3} 2940 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3000 260 0 0 {name=CH2 model=cap_mim_m3_1 W=12 L=12 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 3000 230 0 1 {name=l38 lab=half}
C {devices/lab_pin.sym} 3000 290 0 1 {name=l39 lab=vss}
T {matched to CH1} 2940 305 0 0 0.2 0.2 {}
T {No capacitor at in: echo_dac's own output
and the reference seen through RS make the
quarter of the pad's capacitance} 3440 45 0 0 0.2 0.2 {}
T {Quarter-scale copy of tia with its own pad side} -300 -320 0 0 0.2 0.2 {}
