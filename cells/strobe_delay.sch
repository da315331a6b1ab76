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
C {sky130_fd_pr/res_xhigh_po.sym} 0 0 0 0 {name=R1p W=1.41 L=0.5 model=res_xhigh_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l1 lab=inp}
C {devices/lab_pin.sym} 0 30 0 0 {name=l2 lab=midp}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 lab=vss}
T {0.8 kohm: wRC = 0.03 with the follower's 300 ohm, lag kept small for timing} -60 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 480 0 0 0 {name=C1p model=cap_mim_m3_1 W=2.0 L=2.0 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 480 -30 0 0 {name=l4 lab=midp}
C {devices/lab_pin.sym} 480 30 0 0 {name=l5 lab=vss}
T {9 fF MIM, smallest square} 420 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} 960 0 0 0 {name=R2p W=1.41 L=0.5 model=res_xhigh_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 960 -30 0 0 {name=l6 lab=midp}
C {devices/lab_pin.sym} 960 30 0 0 {name=l7 lab=outp}
C {devices/lab_pin.sym} 940 0 0 0 {name=l8 lab=vss}
T {0.8 kohm, equal to R1} 900 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1440 0 0 0 {name=C2p model=cap_mim_m3_1 W=2.0 L=2.0 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1440 -30 0 0 {name=l9 lab=outp}
C {devices/lab_pin.sym} 1440 30 0 0 {name=l10 lab=vss}
T {9 fF MIM and about 9 fF of shaper input, wRC = 0.05} 1380 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} 1920 0 0 0 {name=R1n W=1.41 L=0.5 model=res_xhigh_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1920 -30 0 0 {name=l11 lab=inn}
C {devices/lab_pin.sym} 1920 30 0 0 {name=l12 lab=midn}
C {devices/lab_pin.sym} 1900 0 0 0 {name=l13 lab=vss}
T {0.8 kohm: wRC = 0.03 with the follower's 300 ohm, lag kept small for timing} 1860 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2400 0 0 0 {name=C1n model=cap_mim_m3_1 W=2.0 L=2.0 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2400 -30 0 0 {name=l14 lab=midn}
C {devices/lab_pin.sym} 2400 30 0 0 {name=l15 lab=vss}
T {9 fF MIM, smallest square} 2340 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} 0 260 0 0 {name=R2n W=1.41 L=0.5 model=res_xhigh_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 230 0 0 {name=l16 lab=midn}
C {devices/lab_pin.sym} 0 290 0 0 {name=l17 lab=outn}
C {devices/lab_pin.sym} -20 260 0 0 {name=l18 lab=vss}
T {0.8 kohm, equal to R1} -60 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 480 260 0 0 {name=C2n model=cap_mim_m3_1 W=2.0 L=2.0 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 480 230 0 0 {name=l19 lab=outn}
C {devices/lab_pin.sym} 480 290 0 0 {name=l20 lab=vss}
T {9 fF MIM and about 9 fF of shaper input, wRC = 0.05} 420 320 0 0 0.2 0.2 {}
C {devices/capa.sym} 960 260 0 0 {name=CWIp m=1 value=3f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} 960 230 0 0 {name=l21 lab=inp}
C {devices/lab_pin.sym} 960 290 0 0 {name=l22 lab=vss}
T {wire estimate 30 um met2 from the follower, 3 fF} 900 320 0 0 0.2 0.2 {}
C {devices/capa.sym} 1440 260 0 0 {name=CWOp m=1 value=2f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} 1440 230 0 0 {name=l23 lab=outp}
C {devices/lab_pin.sym} 1440 290 0 0 {name=l24 lab=vss}
T {wire estimate 20 um met1 to the shaper, 2 fF} 1380 320 0 0 0.2 0.2 {}
C {devices/capa.sym} 1920 260 0 0 {name=CWIn m=1 value=3f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} 1920 230 0 0 {name=l25 lab=inn}
C {devices/lab_pin.sym} 1920 290 0 0 {name=l26 lab=vss}
T {wire estimate 30 um met2 from the follower, 3 fF} 1860 320 0 0 0.2 0.2 {}
C {devices/capa.sym} 2400 260 0 0 {name=CWOn m=1 value=2f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} 2400 230 0 0 {name=l27 lab=outn}
C {devices/lab_pin.sym} 2400 290 0 0 {name=l28 lab=vss}
T {wire estimate 20 um met1 to the shaper, 2 fF} 2340 320 0 0 0.2 0.2 {}
