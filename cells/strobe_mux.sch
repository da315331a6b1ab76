v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 0 0 0 {name=p1 lab=ck_h}
C {devices/ipin.sym} -400 40 0 0 {name=p2 lab=ck_hb}
C {devices/opin.sym} -400 80 0 0 {name=p3 lab=d}
C {devices/iopin.sym} -400 120 0 0 {name=p4 lab=vdd}
C {devices/iopin.sym} -400 160 0 0 {name=p5 lab=vss}
T {A copy of the selection gates and output buffer of mux4 that sends 1010 on the
half-rate strobe phases, so that a DQS_W edge at d follows a data edge at mux4's d
over the corners. ck_hb is ck_h shifted by one UI. Branch a sends a one while ck_h is
high and branch b a zero while ck_hb is high, each through a far gate that is always on,
since mux4 opens its far gate 1 UI before the window. In mux4 the near gate of the
previous bit stays open through the next window with its far gate closed, so branches
c and d hang the same node on mux, precharged to the previous level.
Every size is mux4's.} -60 0 0 0 0.3 0.3 {}
T {branch a, one while ck_h is high, far gate always on} -60 460 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 620 0 0 {name=Mian W=3 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 590 0 0 {name=l1 lab=ya}
C {devices/lab_pin.sym} -20 620 0 0 {name=l2 lab=vdd}
C {devices/lab_pin.sym} 20 650 0 0 {name=l3 lab=vss}
C {devices/lab_pin.sym} 20 620 0 0 {name=l4 lab=vss}
T {as mux4's latch inverter, input high, y low as mux4's y for a one} 40 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 620 0 0 {name=Miap W=8 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 590 0 0 {name=l5 lab=vdd}
C {devices/lab_pin.sym} 400 620 0 0 {name=l6 lab=vdd}
C {devices/lab_pin.sym} 440 650 0 0 {name=l7 lab=ya}
C {devices/lab_pin.sym} 440 620 0 0 {name=l8 lab=vdd}
T {as mux4's latch inverter} 460 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 620 0 0 {name=Mfan W=3 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 590 0 0 {name=l9 lab=sa}
C {devices/lab_pin.sym} 820 620 0 0 {name=l10 lab=vdd}
C {devices/lab_pin.sym} 860 650 0 0 {name=l11 lab=ya}
C {devices/lab_pin.sym} 860 620 0 0 {name=l12 lab=vss}
T {as mux4's far gate, always on} 880 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 620 0 0 {name=Mfap W=8 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1280 590 0 0 {name=l13 lab=ya}
C {devices/lab_pin.sym} 1240 620 0 0 {name=l14 lab=vss}
C {devices/lab_pin.sym} 1280 650 0 0 {name=l15 lab=sa}
C {devices/lab_pin.sym} 1280 620 0 0 {name=l16 lab=vdd}
T {8/3 of n, as in mux4} 1300 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 820 0 0 {name=Mnan W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 790 0 0 {name=l17 lab=mux}
C {devices/lab_pin.sym} -20 820 0 0 {name=l18 lab=ck_h}
C {devices/lab_pin.sym} 20 850 0 0 {name=l19 lab=sa}
C {devices/lab_pin.sym} 20 820 0 0 {name=l20 lab=vss}
T {as mux4's near gate, open while ck_h is high} 40 860 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 820 0 0 {name=Mnap W=5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 790 0 0 {name=l21 lab=sa}
C {devices/lab_pin.sym} 400 820 0 0 {name=l22 lab=ck_hb}
C {devices/lab_pin.sym} 440 850 0 0 {name=l23 lab=mux}
C {devices/lab_pin.sym} 440 820 0 0 {name=l24 lab=vdd}
T {5/2 of n, as in mux4} 460 860 0 0 0.2 0.2 {}
T {branch b, zero while ck_hb is high, far gate always on} -60 1020 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1180 0 0 {name=Mibn W=3 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1150 0 0 {name=l25 lab=yb}
C {devices/lab_pin.sym} -20 1180 0 0 {name=l26 lab=vss}
C {devices/lab_pin.sym} 20 1210 0 0 {name=l27 lab=vss}
C {devices/lab_pin.sym} 20 1180 0 0 {name=l28 lab=vss}
T {as mux4's latch inverter, input low, y high as mux4's y for a zero} 40 1220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 1180 0 0 {name=Mibp W=8 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 1150 0 0 {name=l29 lab=vdd}
C {devices/lab_pin.sym} 400 1180 0 0 {name=l30 lab=vss}
C {devices/lab_pin.sym} 440 1210 0 0 {name=l31 lab=yb}
C {devices/lab_pin.sym} 440 1180 0 0 {name=l32 lab=vdd}
T {as mux4's latch inverter} 460 1220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 1180 0 0 {name=Mfbn W=3 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 1150 0 0 {name=l33 lab=sb}
C {devices/lab_pin.sym} 820 1180 0 0 {name=l34 lab=vdd}
C {devices/lab_pin.sym} 860 1210 0 0 {name=l35 lab=yb}
C {devices/lab_pin.sym} 860 1180 0 0 {name=l36 lab=vss}
T {as mux4's far gate, always on} 880 1220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 1180 0 0 {name=Mfbp W=8 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1280 1150 0 0 {name=l37 lab=yb}
C {devices/lab_pin.sym} 1240 1180 0 0 {name=l38 lab=vss}
C {devices/lab_pin.sym} 1280 1210 0 0 {name=l39 lab=sb}
C {devices/lab_pin.sym} 1280 1180 0 0 {name=l40 lab=vdd}
T {8/3 of n, as in mux4} 1300 1220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1380 0 0 {name=Mnbn W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1350 0 0 {name=l41 lab=mux}
C {devices/lab_pin.sym} -20 1380 0 0 {name=l42 lab=ck_hb}
C {devices/lab_pin.sym} 20 1410 0 0 {name=l43 lab=sb}
C {devices/lab_pin.sym} 20 1380 0 0 {name=l44 lab=vss}
T {as mux4's near gate, open while ck_hb is high} 40 1420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 1380 0 0 {name=Mnbp W=5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 1350 0 0 {name=l45 lab=sb}
C {devices/lab_pin.sym} 400 1380 0 0 {name=l46 lab=ck_h}
C {devices/lab_pin.sym} 440 1410 0 0 {name=l47 lab=mux}
C {devices/lab_pin.sym} 440 1380 0 0 {name=l48 lab=vdd}
T {5/2 of n, as in mux4} 460 1420 0 0 0.2 0.2 {}
T {branch c, the zero before a one, hangs on mux while ck_h is high} -60 1580 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1740 0 0 {name=Micn W=3 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1710 0 0 {name=l49 lab=yc}
C {devices/lab_pin.sym} -20 1740 0 0 {name=l50 lab=vss}
C {devices/lab_pin.sym} 20 1770 0 0 {name=l51 lab=vss}
C {devices/lab_pin.sym} 20 1740 0 0 {name=l52 lab=vss}
T {as mux4's latch inverter, input low, y high as mux4's y for a zero} 40 1780 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 1740 0 0 {name=Micp W=8 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 1710 0 0 {name=l53 lab=vdd}
C {devices/lab_pin.sym} 400 1740 0 0 {name=l54 lab=vss}
C {devices/lab_pin.sym} 440 1770 0 0 {name=l55 lab=yc}
C {devices/lab_pin.sym} 440 1740 0 0 {name=l56 lab=vdd}
T {as mux4's latch inverter} 460 1780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 1740 0 0 {name=Mfcn W=3 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 1710 0 0 {name=l57 lab=sc}
C {devices/lab_pin.sym} 820 1740 0 0 {name=l58 lab=ck_hb}
C {devices/lab_pin.sym} 860 1770 0 0 {name=l59 lab=yc}
C {devices/lab_pin.sym} 860 1740 0 0 {name=l60 lab=vss}
T {as mux4's far gate, on while ck_hb is high} 880 1780 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 1740 0 0 {name=Mfcp W=8 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1280 1710 0 0 {name=l61 lab=yc}
C {devices/lab_pin.sym} 1240 1740 0 0 {name=l62 lab=ck_h}
C {devices/lab_pin.sym} 1280 1770 0 0 {name=l63 lab=sc}
C {devices/lab_pin.sym} 1280 1740 0 0 {name=l64 lab=vdd}
T {8/3 of n, as in mux4} 1300 1780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1940 0 0 {name=Mncn W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1910 0 0 {name=l65 lab=mux}
C {devices/lab_pin.sym} -20 1940 0 0 {name=l66 lab=ck_h}
C {devices/lab_pin.sym} 20 1970 0 0 {name=l67 lab=sc}
C {devices/lab_pin.sym} 20 1940 0 0 {name=l68 lab=vss}
T {as mux4's near gate, open while ck_h is high} 40 1980 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 1940 0 0 {name=Mncp W=5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 1910 0 0 {name=l69 lab=sc}
C {devices/lab_pin.sym} 400 1940 0 0 {name=l70 lab=ck_hb}
C {devices/lab_pin.sym} 440 1970 0 0 {name=l71 lab=mux}
C {devices/lab_pin.sym} 440 1940 0 0 {name=l72 lab=vdd}
T {5/2 of n, as in mux4} 460 1980 0 0 0.2 0.2 {}
T {branch d, the one before a zero, hangs on mux while ck_hb is high} -60 2140 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2300 0 0 {name=Midn W=3 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 2270 0 0 {name=l73 lab=yd}
C {devices/lab_pin.sym} -20 2300 0 0 {name=l74 lab=vdd}
C {devices/lab_pin.sym} 20 2330 0 0 {name=l75 lab=vss}
C {devices/lab_pin.sym} 20 2300 0 0 {name=l76 lab=vss}
T {as mux4's latch inverter, input high, y low as mux4's y for a one} 40 2340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 2300 0 0 {name=Midp W=8 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 2270 0 0 {name=l77 lab=vdd}
C {devices/lab_pin.sym} 400 2300 0 0 {name=l78 lab=vdd}
C {devices/lab_pin.sym} 440 2330 0 0 {name=l79 lab=yd}
C {devices/lab_pin.sym} 440 2300 0 0 {name=l80 lab=vdd}
T {as mux4's latch inverter} 460 2340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 2300 0 0 {name=Mfdn W=3 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 2270 0 0 {name=l81 lab=sd}
C {devices/lab_pin.sym} 820 2300 0 0 {name=l82 lab=ck_h}
C {devices/lab_pin.sym} 860 2330 0 0 {name=l83 lab=yd}
C {devices/lab_pin.sym} 860 2300 0 0 {name=l84 lab=vss}
T {as mux4's far gate, on while ck_h is high} 880 2340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 2300 0 0 {name=Mfdp W=8 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1280 2270 0 0 {name=l85 lab=yd}
C {devices/lab_pin.sym} 1240 2300 0 0 {name=l86 lab=ck_hb}
C {devices/lab_pin.sym} 1280 2330 0 0 {name=l87 lab=sd}
C {devices/lab_pin.sym} 1280 2300 0 0 {name=l88 lab=vdd}
T {8/3 of n, as in mux4} 1300 2340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2500 0 0 {name=Mndn W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 2470 0 0 {name=l89 lab=mux}
C {devices/lab_pin.sym} -20 2500 0 0 {name=l90 lab=ck_hb}
C {devices/lab_pin.sym} 20 2530 0 0 {name=l91 lab=sd}
C {devices/lab_pin.sym} 20 2500 0 0 {name=l92 lab=vss}
T {as mux4's near gate, open while ck_hb is high} 40 2540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 2500 0 0 {name=Mndp W=5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 2470 0 0 {name=l93 lab=sd}
C {devices/lab_pin.sym} 400 2500 0 0 {name=l94 lab=ck_h}
C {devices/lab_pin.sym} 440 2530 0 0 {name=l95 lab=mux}
C {devices/lab_pin.sym} 440 2500 0 0 {name=l96 lab=vdd}
T {5/2 of n, as in mux4} 460 2540 0 0 0.2 0.2 {}
T {output buffer, as mux4's} -60 2700 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2860 0 0 {name=Mo1n W=0.42 L=0.28 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 2830 0 0 {name=l97 lab=o1}
C {devices/lab_pin.sym} -20 2860 0 0 {name=l98 lab=mux}
C {devices/lab_pin.sym} 20 2890 0 0 {name=l99 lab=vss}
C {devices/lab_pin.sym} 20 2860 0 0 {name=l100 lab=vss}
T {as mux4's o1} 40 2900 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 2860 0 0 {name=Mo1p W=1.08 L=0.28 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 2830 0 0 {name=l101 lab=vdd}
C {devices/lab_pin.sym} 400 2860 0 0 {name=l102 lab=mux}
C {devices/lab_pin.sym} 440 2890 0 0 {name=l103 lab=o1}
C {devices/lab_pin.sym} 440 2860 0 0 {name=l104 lab=vdd}
T {as mux4's o1} 460 2900 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 2860 0 0 {name=Mo2n W=0.84 L=0.28 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 2830 0 0 {name=l105 lab=o2}
C {devices/lab_pin.sym} 820 2860 0 0 {name=l106 lab=o1}
C {devices/lab_pin.sym} 860 2890 0 0 {name=l107 lab=vss}
C {devices/lab_pin.sym} 860 2860 0 0 {name=l108 lab=vss}
T {as mux4's o2} 880 2900 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 2860 0 0 {name=Mo2p W=1.68 L=0.28 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1280 2830 0 0 {name=l109 lab=vdd}
C {devices/lab_pin.sym} 1240 2860 0 0 {name=l110 lab=o1}
C {devices/lab_pin.sym} 1280 2890 0 0 {name=l111 lab=o2}
C {devices/lab_pin.sym} 1280 2860 0 0 {name=l112 lab=vdd}
T {as mux4's o2} 1300 2900 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 3060 0 0 {name=Mo3n W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 3030 0 0 {name=l113 lab=d}
C {devices/lab_pin.sym} -20 3060 0 0 {name=l114 lab=o2}
C {devices/lab_pin.sym} 20 3090 0 0 {name=l115 lab=vss}
C {devices/lab_pin.sym} 20 3060 0 0 {name=l116 lab=vss}
T {as mux4's output, drives predrv} 40 3100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 3060 0 0 {name=Mo3p W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 3030 0 0 {name=l117 lab=vdd}
C {devices/lab_pin.sym} 400 3060 0 0 {name=l118 lab=o2}
C {devices/lab_pin.sym} 440 3090 0 0 {name=l119 lab=d}
C {devices/lab_pin.sym} 440 3060 0 0 {name=l120 lab=vdd}
T {as mux4's output} 460 3100 0 0 0.2 0.2 {}
T {wire estimates, as mux4's} -60 3260 0 0 0.4 0.4 {}
C {devices/capa.sym} 0 3420 0 0 {name=Cck_h m=1 value=6f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 0 3390 0 0 {name=l121 lab=ck_h}
C {devices/lab_pin.sym} 0 3450 0 0 {name=l122 lab=vss}
T {wire estimate 60 um met1, 6 fF} 20 3460 0 0 0.2 0.2 {}
C {devices/capa.sym} 420 3420 0 0 {name=Cck_hb m=1 value=6f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 420 3390 0 0 {name=l123 lab=ck_hb}
C {devices/lab_pin.sym} 420 3450 0 0 {name=l124 lab=vss}
T {wire estimate 60 um met1, 6 fF} 440 3460 0 0 0.2 0.2 {}
C {devices/capa.sym} 840 3420 0 0 {name=Cwm m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 840 3390 0 0 {name=l125 lab=mux}
C {devices/lab_pin.sym} 840 3450 0 0 {name=l126 lab=vss}
T {wire estimate 30 um met1, 3 fF} 860 3460 0 0 0.2 0.2 {}
C {devices/capa.sym} 1260 3420 0 0 {name=Cwd m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1260 3390 0 0 {name=l127 lab=d}
C {devices/lab_pin.sym} 1260 3450 0 0 {name=l128 lab=vss}
T {wire estimate 50 um met1, 5 fF} 1280 3460 0 0 0.2 0.2 {}
