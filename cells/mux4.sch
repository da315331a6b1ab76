v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 0 0 0 {name=p1 lab=d0}
C {devices/ipin.sym} -400 40 0 0 {name=p2 lab=d1}
C {devices/ipin.sym} -400 80 0 0 {name=p3 lab=d2}
C {devices/ipin.sym} -400 120 0 0 {name=p4 lab=d3}
C {devices/ipin.sym} -400 160 0 0 {name=p5 lab=ck0}
C {devices/ipin.sym} -400 200 0 0 {name=p6 lab=ck90}
C {devices/ipin.sym} -400 240 0 0 {name=p7 lab=ck180}
C {devices/ipin.sym} -400 280 0 0 {name=p8 lab=ck270}
C {devices/opin.sym} -400 320 0 0 {name=p9 lab=d}
C {devices/iopin.sym} -400 360 0 0 {name=p10 lab=vdd}
C {devices/iopin.sym} -400 400 0 0 {name=p11 lab=vss}
T {Bit windows at d, counted from the ck0 rise that launches d0..d3:
d0 opens on the ck270 rise at 3 UI, d1 on the next ck0 rise at 4 UI,
d2 on the ck90 rise at 5 UI and d3 on the ck180 rise at 6 UI.
Each window closes on the fall of the earlier clock of its pair one UI later.
d0 latches on the ck90 fall at 3 UI. d1, d2 and d3 latch on the ck0 rise that
launches the next word, so d0..d3 must hold for at least 80 ps after the ck0
crossing at these pins, and must settle within 2.5 ns of the launching ck0 rise.
The clock pins drive the latch and selection gates directly, with no buffer.} -60 0 0 0 0.3 0.3 {}
T {d0 latch, open while ck90 is high (1 to 3 UI), holds to 5 UI} -60 460 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 620 0 0 {name=Ml0n W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 590 0 0 {name=l1 lab=x0}
C {devices/lab_pin.sym} -20 620 0 0 {name=l2 lab=ck90}
C {devices/lab_pin.sym} 20 650 0 0 {name=l3 lab=d0}
C {devices/lab_pin.sym} 20 620 0 0 {name=l4 lab=vss}
T {minimum, x0 settles in 0.4 UI of the 2 UI the latch is open} 40 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 620 0 0 {name=Ml0p W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 590 0 0 {name=l5 lab=d0}
C {devices/lab_pin.sym} 400 620 0 0 {name=l6 lab=ck270}
C {devices/lab_pin.sym} 440 650 0 0 {name=l7 lab=x0}
C {devices/lab_pin.sym} 440 620 0 0 {name=l8 lab=vdd}
T {twice n, so both halves pass their level equally} 460 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 620 0 0 {name=Mf0n W=3 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 590 0 0 {name=l9 lab=y0}
C {devices/lab_pin.sym} 820 620 0 0 {name=l10 lab=x0}
C {devices/lab_pin.sym} 860 650 0 0 {name=l11 lab=vss}
C {devices/lab_pin.sym} 860 620 0 0 {name=l12 lab=vss}
T {drives mux through two TGs, mux falls in 100 ps} 880 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 620 0 0 {name=Mf0p W=8 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1280 590 0 0 {name=l13 lab=vdd}
C {devices/lab_pin.sym} 1240 620 0 0 {name=l14 lab=x0}
C {devices/lab_pin.sym} 1280 650 0 0 {name=l15 lab=y0}
C {devices/lab_pin.sym} 1280 620 0 0 {name=l16 lab=vdd}
T {8/3 of n, as in the far TG, so y rises nearly as fast} 1300 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 820 0 0 {name=Mk0n W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 790 0 0 {name=l17 lab=x0}
C {devices/lab_pin.sym} -20 820 0 0 {name=l18 lab=y0}
C {devices/lab_pin.sym} 20 850 0 0 {name=l19 lab=vss}
C {devices/lab_pin.sym} 20 820 0 0 {name=l20 lab=vss}
T {weak keeper, L = 1 um so that the input gate overrides it} 40 860 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 820 0 0 {name=Mk0p W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 790 0 0 {name=l21 lab=vdd}
C {devices/lab_pin.sym} 400 820 0 0 {name=l22 lab=y0}
C {devices/lab_pin.sym} 440 850 0 0 {name=l23 lab=x0}
C {devices/lab_pin.sym} 440 820 0 0 {name=l24 lab=vdd}
T {weak keeper, L = 1 um so that the input gate overrides it} 460 860 0 0 0.2 0.2 {}
T {d1 latch, open while ck180 is high (2 to 4 UI), holds to 6 UI} -60 1220 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1380 0 0 {name=Ml1n W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1350 0 0 {name=l25 lab=x1}
C {devices/lab_pin.sym} -20 1380 0 0 {name=l26 lab=ck180}
C {devices/lab_pin.sym} 20 1410 0 0 {name=l27 lab=d1}
C {devices/lab_pin.sym} 20 1380 0 0 {name=l28 lab=vss}
T {minimum, closes on the ck0 rise directly, no clock buffer} 40 1420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 1380 0 0 {name=Ml1p W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 1350 0 0 {name=l29 lab=d1}
C {devices/lab_pin.sym} 400 1380 0 0 {name=l30 lab=ck0}
C {devices/lab_pin.sym} 440 1410 0 0 {name=l31 lab=x1}
C {devices/lab_pin.sym} 440 1380 0 0 {name=l32 lab=vdd}
T {twice n, so both halves pass their level equally} 460 1420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 1380 0 0 {name=Mf1n W=3 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 1350 0 0 {name=l33 lab=y1}
C {devices/lab_pin.sym} 820 1380 0 0 {name=l34 lab=x1}
C {devices/lab_pin.sym} 860 1410 0 0 {name=l35 lab=vss}
C {devices/lab_pin.sym} 860 1380 0 0 {name=l36 lab=vss}
T {drives mux through two TGs, mux falls in 100 ps} 880 1420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 1380 0 0 {name=Mf1p W=8 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1280 1350 0 0 {name=l37 lab=vdd}
C {devices/lab_pin.sym} 1240 1380 0 0 {name=l38 lab=x1}
C {devices/lab_pin.sym} 1280 1410 0 0 {name=l39 lab=y1}
C {devices/lab_pin.sym} 1280 1380 0 0 {name=l40 lab=vdd}
T {8/3 of n, as in the far TG, so y rises nearly as fast} 1300 1420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1580 0 0 {name=Mk1n W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1550 0 0 {name=l41 lab=x1}
C {devices/lab_pin.sym} -20 1580 0 0 {name=l42 lab=y1}
C {devices/lab_pin.sym} 20 1610 0 0 {name=l43 lab=vss}
C {devices/lab_pin.sym} 20 1580 0 0 {name=l44 lab=vss}
T {weak keeper, L = 1 um so that the input gate overrides it} 40 1620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 1580 0 0 {name=Mk1p W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 1550 0 0 {name=l45 lab=vdd}
C {devices/lab_pin.sym} 400 1580 0 0 {name=l46 lab=y1}
C {devices/lab_pin.sym} 440 1610 0 0 {name=l47 lab=x1}
C {devices/lab_pin.sym} 440 1580 0 0 {name=l48 lab=vdd}
T {weak keeper, L = 1 um so that the input gate overrides it} 460 1620 0 0 0.2 0.2 {}
T {d2 latch, open while ck180 and ck270 are high (3 to 4 UI), holds to 7 UI} -60 1980 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2140 0 0 {name=Ml2an W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 2110 0 0 {name=l49 lab=m2}
C {devices/lab_pin.sym} -20 2140 0 0 {name=l50 lab=ck180}
C {devices/lab_pin.sym} 20 2170 0 0 {name=l51 lab=d2}
C {devices/lab_pin.sym} 20 2140 0 0 {name=l52 lab=vss}
T {pin side, twice minimum, the latch is open for 1 UI only} 40 2180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 2140 0 0 {name=Ml2ap W=1.68 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 2110 0 0 {name=l53 lab=d2}
C {devices/lab_pin.sym} 400 2140 0 0 {name=l54 lab=ck0}
C {devices/lab_pin.sym} 440 2170 0 0 {name=l55 lab=m2}
C {devices/lab_pin.sym} 440 2140 0 0 {name=l56 lab=vdd}
T {twice n, so both halves pass their level equally} 460 2180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 2140 0 0 {name=Ml2bn W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 2110 0 0 {name=l57 lab=x2}
C {devices/lab_pin.sym} 820 2140 0 0 {name=l58 lab=ck270}
C {devices/lab_pin.sym} 860 2170 0 0 {name=l59 lab=m2}
C {devices/lab_pin.sym} 860 2140 0 0 {name=l60 lab=vss}
T {opens the latch on the ck270 rise, as the pin side gate} 880 2180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 2140 0 0 {name=Ml2bp W=1.68 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1280 2110 0 0 {name=l61 lab=m2}
C {devices/lab_pin.sym} 1240 2140 0 0 {name=l62 lab=ck90}
C {devices/lab_pin.sym} 1280 2170 0 0 {name=l63 lab=x2}
C {devices/lab_pin.sym} 1280 2140 0 0 {name=l64 lab=vdd}
T {twice n, so both halves pass their level equally} 1300 2180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2340 0 0 {name=Mf2n W=3 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 2310 0 0 {name=l65 lab=y2}
C {devices/lab_pin.sym} -20 2340 0 0 {name=l66 lab=x2}
C {devices/lab_pin.sym} 20 2370 0 0 {name=l67 lab=vss}
C {devices/lab_pin.sym} 20 2340 0 0 {name=l68 lab=vss}
T {drives mux through two TGs, mux falls in 100 ps} 40 2380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 2340 0 0 {name=Mf2p W=8 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 2310 0 0 {name=l69 lab=vdd}
C {devices/lab_pin.sym} 400 2340 0 0 {name=l70 lab=x2}
C {devices/lab_pin.sym} 440 2370 0 0 {name=l71 lab=y2}
C {devices/lab_pin.sym} 440 2340 0 0 {name=l72 lab=vdd}
T {8/3 of n, as in the far TG, so y rises nearly as fast} 460 2380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 2340 0 0 {name=Mk2n W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 2310 0 0 {name=l73 lab=x2}
C {devices/lab_pin.sym} 820 2340 0 0 {name=l74 lab=y2}
C {devices/lab_pin.sym} 860 2370 0 0 {name=l75 lab=vss}
C {devices/lab_pin.sym} 860 2340 0 0 {name=l76 lab=vss}
T {weak keeper, L = 1 um so that the input gate overrides it} 880 2380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 2340 0 0 {name=Mk2p W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1280 2310 0 0 {name=l77 lab=vdd}
C {devices/lab_pin.sym} 1240 2340 0 0 {name=l78 lab=y2}
C {devices/lab_pin.sym} 1280 2370 0 0 {name=l79 lab=x2}
C {devices/lab_pin.sym} 1280 2340 0 0 {name=l80 lab=vdd}
T {weak keeper, L = 1 um so that the input gate overrides it} 1300 2380 0 0 0.2 0.2 {}
T {d3 first latch, open while ck180 is high (2 to 4 UI), holds to 6 UI} -60 2740 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2900 0 0 {name=Ml3n W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 2870 0 0 {name=l81 lab=x3}
C {devices/lab_pin.sym} -20 2900 0 0 {name=l82 lab=ck180}
C {devices/lab_pin.sym} 20 2930 0 0 {name=l83 lab=d3}
C {devices/lab_pin.sym} 20 2900 0 0 {name=l84 lab=vss}
T {minimum, closes on the ck0 rise directly, no clock buffer} 40 2940 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 2900 0 0 {name=Ml3p W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 2870 0 0 {name=l85 lab=d3}
C {devices/lab_pin.sym} 400 2900 0 0 {name=l86 lab=ck0}
C {devices/lab_pin.sym} 440 2930 0 0 {name=l87 lab=x3}
C {devices/lab_pin.sym} 440 2900 0 0 {name=l88 lab=vdd}
T {twice n, so both halves pass their level equally} 460 2940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 2900 0 0 {name=Mf3n W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 2870 0 0 {name=l89 lab=y3}
C {devices/lab_pin.sym} 820 2900 0 0 {name=l90 lab=x3}
C {devices/lab_pin.sym} 860 2930 0 0 {name=l91 lab=vss}
C {devices/lab_pin.sym} 860 2900 0 0 {name=l92 lab=vss}
T {drives only the 6 um of second latch gates} 880 2940 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 2900 0 0 {name=Mf3p W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1280 2870 0 0 {name=l93 lab=vdd}
C {devices/lab_pin.sym} 1240 2900 0 0 {name=l94 lab=x3}
C {devices/lab_pin.sym} 1280 2930 0 0 {name=l95 lab=y3}
C {devices/lab_pin.sym} 1280 2900 0 0 {name=l96 lab=vdd}
T {twice n for a mid-rail threshold} 1300 2940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 3100 0 0 {name=Mk3n W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 3070 0 0 {name=l97 lab=x3}
C {devices/lab_pin.sym} -20 3100 0 0 {name=l98 lab=y3}
C {devices/lab_pin.sym} 20 3130 0 0 {name=l99 lab=vss}
C {devices/lab_pin.sym} 20 3100 0 0 {name=l100 lab=vss}
T {weak keeper, L = 1 um so that the input gate overrides it} 40 3140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 3100 0 0 {name=Mk3p W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 3070 0 0 {name=l101 lab=vdd}
C {devices/lab_pin.sym} 400 3100 0 0 {name=l102 lab=y3}
C {devices/lab_pin.sym} 440 3130 0 0 {name=l103 lab=x3}
C {devices/lab_pin.sym} 440 3100 0 0 {name=l104 lab=vdd}
T {weak keeper, L = 1 um so that the input gate overrides it} 460 3140 0 0 0.2 0.2 {}
T {d3 second latch, clocked inverter open while ck0 and ck270 are high (4 to 5 UI), holds to 8 UI} -60 3500 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 3660 0 0 {name=Mc3n1 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 3630 0 0 {name=l105 lab=z3}
C {devices/lab_pin.sym} -20 3660 0 0 {name=l106 lab=ck0}
C {devices/lab_pin.sym} 20 3690 0 0 {name=l107 lab=c3n1}
C {devices/lab_pin.sym} 20 3660 0 0 {name=l108 lab=vss}
T {opens on the ck0 rise, 2 um sets z3 within half of its 1 UI} 40 3700 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 3660 0 0 {name=Mc3n2 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 3630 0 0 {name=l109 lab=c3n1}
C {devices/lab_pin.sym} 400 3660 0 0 {name=l110 lab=ck270}
C {devices/lab_pin.sym} 440 3690 0 0 {name=l111 lab=c3n2}
C {devices/lab_pin.sym} 440 3660 0 0 {name=l112 lab=vss}
T {same as the ck0 device} 460 3700 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 3660 0 0 {name=Mc3n3 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 3630 0 0 {name=l113 lab=c3n2}
C {devices/lab_pin.sym} 820 3660 0 0 {name=l114 lab=y3}
C {devices/lab_pin.sym} 860 3690 0 0 {name=l115 lab=vss}
C {devices/lab_pin.sym} 860 3660 0 0 {name=l116 lab=vss}
T {same as the ck0 device} 880 3700 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 3660 0 0 {name=Mc3p1 W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1280 3630 0 0 {name=l117 lab=c3p1}
C {devices/lab_pin.sym} 1240 3660 0 0 {name=l118 lab=ck180}
C {devices/lab_pin.sym} 1280 3690 0 0 {name=l119 lab=z3}
C {devices/lab_pin.sym} 1280 3660 0 0 {name=l120 lab=vdd}
T {twice n for a mid-rail threshold} 1300 3700 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 3860 0 0 {name=Mc3p2 W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 3830 0 0 {name=l121 lab=c3p2}
C {devices/lab_pin.sym} -20 3860 0 0 {name=l122 lab=ck90}
C {devices/lab_pin.sym} 20 3890 0 0 {name=l123 lab=c3p1}
C {devices/lab_pin.sym} 20 3860 0 0 {name=l124 lab=vdd}
T {twice n for a mid-rail threshold} 40 3900 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 3860 0 0 {name=Mc3p3 W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 3830 0 0 {name=l125 lab=vdd}
C {devices/lab_pin.sym} 400 3860 0 0 {name=l126 lab=y3}
C {devices/lab_pin.sym} 440 3890 0 0 {name=l127 lab=c3p2}
C {devices/lab_pin.sym} 440 3860 0 0 {name=l128 lab=vdd}
T {twice n for a mid-rail threshold} 460 3900 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 3860 0 0 {name=Mg3n W=3 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 3830 0 0 {name=l129 lab=w3}
C {devices/lab_pin.sym} 820 3860 0 0 {name=l130 lab=z3}
C {devices/lab_pin.sym} 860 3890 0 0 {name=l131 lab=vss}
C {devices/lab_pin.sym} 860 3860 0 0 {name=l132 lab=vss}
T {drives mux through two TGs, as y0} 880 3900 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 3860 0 0 {name=Mg3p W=8 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1280 3830 0 0 {name=l133 lab=vdd}
C {devices/lab_pin.sym} 1240 3860 0 0 {name=l134 lab=z3}
C {devices/lab_pin.sym} 1280 3890 0 0 {name=l135 lab=w3}
C {devices/lab_pin.sym} 1280 3860 0 0 {name=l136 lab=vdd}
T {same as y0} 1300 3900 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 4060 0 0 {name=Mh3n W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 4030 0 0 {name=l137 lab=z3}
C {devices/lab_pin.sym} -20 4060 0 0 {name=l138 lab=w3}
C {devices/lab_pin.sym} 20 4090 0 0 {name=l139 lab=vss}
C {devices/lab_pin.sym} 20 4060 0 0 {name=l140 lab=vss}
T {weak keeper, L = 1 um so that the input gate overrides it} 40 4100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 4060 0 0 {name=Mh3p W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 4030 0 0 {name=l141 lab=vdd}
C {devices/lab_pin.sym} 400 4060 0 0 {name=l142 lab=w3}
C {devices/lab_pin.sym} 440 4090 0 0 {name=l143 lab=z3}
C {devices/lab_pin.sym} 440 4060 0 0 {name=l144 lab=vdd}
T {weak keeper, L = 1 um so that the input gate overrides it} 460 4100 0 0 0.2 0.2 {}
T {selection, two series TGs per bit, the gate that opens the window next to mux} -60 4460 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 4620 0 0 {name=Ms0an W=3 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 4590 0 0 {name=l145 lab=s0}
C {devices/lab_pin.sym} -20 4620 0 0 {name=l146 lab=ck180}
C {devices/lab_pin.sym} 20 4650 0 0 {name=l147 lab=y0}
C {devices/lab_pin.sym} 20 4620 0 0 {name=l148 lab=vss}
T {far TG, off the mux node, so made wide} 40 4660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 4620 0 0 {name=Ms0ap W=8 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 4590 0 0 {name=l149 lab=y0}
C {devices/lab_pin.sym} 400 4620 0 0 {name=l150 lab=ck0}
C {devices/lab_pin.sym} 440 4650 0 0 {name=l151 lab=s0}
C {devices/lab_pin.sym} 440 4620 0 0 {name=l152 lab=vdd}
T {8/3 of n, as in the latch inverter} 460 4660 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 4620 0 0 {name=Ms0bn W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 4590 0 0 {name=l153 lab=mux}
C {devices/lab_pin.sym} 820 4620 0 0 {name=l154 lab=ck270}
C {devices/lab_pin.sym} 860 4650 0 0 {name=l155 lab=s0}
C {devices/lab_pin.sym} 860 4620 0 0 {name=l156 lab=vss}
T {opens the window on the ck270 rise, four of these load mux} 880 4660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 4620 0 0 {name=Ms0bp W=5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1280 4590 0 0 {name=l157 lab=s0}
C {devices/lab_pin.sym} 1240 4620 0 0 {name=l158 lab=ck90}
C {devices/lab_pin.sym} 1280 4650 0 0 {name=l159 lab=mux}
C {devices/lab_pin.sym} 1280 4620 0 0 {name=l160 lab=vdd}
T {5/2 of n, smaller than the far TG to keep mux light} 1300 4660 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 4820 0 0 {name=Ms1an W=3 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 4790 0 0 {name=l161 lab=s1}
C {devices/lab_pin.sym} -20 4820 0 0 {name=l162 lab=ck270}
C {devices/lab_pin.sym} 20 4850 0 0 {name=l163 lab=y1}
C {devices/lab_pin.sym} 20 4820 0 0 {name=l164 lab=vss}
T {far TG, off the mux node, so made wide} 40 4860 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 4820 0 0 {name=Ms1ap W=8 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 4790 0 0 {name=l165 lab=y1}
C {devices/lab_pin.sym} 400 4820 0 0 {name=l166 lab=ck90}
C {devices/lab_pin.sym} 440 4850 0 0 {name=l167 lab=s1}
C {devices/lab_pin.sym} 440 4820 0 0 {name=l168 lab=vdd}
T {8/3 of n, as in the latch inverter} 460 4860 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 4820 0 0 {name=Ms1bn W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 4790 0 0 {name=l169 lab=mux}
C {devices/lab_pin.sym} 820 4820 0 0 {name=l170 lab=ck0}
C {devices/lab_pin.sym} 860 4850 0 0 {name=l171 lab=s1}
C {devices/lab_pin.sym} 860 4820 0 0 {name=l172 lab=vss}
T {opens the window on the ck0 rise, four of these load mux} 880 4860 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 4820 0 0 {name=Ms1bp W=5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1280 4790 0 0 {name=l173 lab=s1}
C {devices/lab_pin.sym} 1240 4820 0 0 {name=l174 lab=ck180}
C {devices/lab_pin.sym} 1280 4850 0 0 {name=l175 lab=mux}
C {devices/lab_pin.sym} 1280 4820 0 0 {name=l176 lab=vdd}
T {5/2 of n, smaller than the far TG to keep mux light} 1300 4860 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 5020 0 0 {name=Ms2an W=3 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 4990 0 0 {name=l177 lab=s2}
C {devices/lab_pin.sym} -20 5020 0 0 {name=l178 lab=ck0}
C {devices/lab_pin.sym} 20 5050 0 0 {name=l179 lab=y2}
C {devices/lab_pin.sym} 20 5020 0 0 {name=l180 lab=vss}
T {far TG, off the mux node, so made wide} 40 5060 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 5020 0 0 {name=Ms2ap W=8 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 4990 0 0 {name=l181 lab=y2}
C {devices/lab_pin.sym} 400 5020 0 0 {name=l182 lab=ck180}
C {devices/lab_pin.sym} 440 5050 0 0 {name=l183 lab=s2}
C {devices/lab_pin.sym} 440 5020 0 0 {name=l184 lab=vdd}
T {8/3 of n, as in the latch inverter} 460 5060 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 5020 0 0 {name=Ms2bn W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 4990 0 0 {name=l185 lab=mux}
C {devices/lab_pin.sym} 820 5020 0 0 {name=l186 lab=ck90}
C {devices/lab_pin.sym} 860 5050 0 0 {name=l187 lab=s2}
C {devices/lab_pin.sym} 860 5020 0 0 {name=l188 lab=vss}
T {opens the window on the ck90 rise, four of these load mux} 880 5060 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 5020 0 0 {name=Ms2bp W=5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1280 4990 0 0 {name=l189 lab=s2}
C {devices/lab_pin.sym} 1240 5020 0 0 {name=l190 lab=ck270}
C {devices/lab_pin.sym} 1280 5050 0 0 {name=l191 lab=mux}
C {devices/lab_pin.sym} 1280 5020 0 0 {name=l192 lab=vdd}
T {5/2 of n, smaller than the far TG to keep mux light} 1300 5060 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 5220 0 0 {name=Ms3an W=3 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 5190 0 0 {name=l193 lab=s3}
C {devices/lab_pin.sym} -20 5220 0 0 {name=l194 lab=ck90}
C {devices/lab_pin.sym} 20 5250 0 0 {name=l195 lab=w3}
C {devices/lab_pin.sym} 20 5220 0 0 {name=l196 lab=vss}
T {far TG, off the mux node, so made wide} 40 5260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 5220 0 0 {name=Ms3ap W=8 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 5190 0 0 {name=l197 lab=w3}
C {devices/lab_pin.sym} 400 5220 0 0 {name=l198 lab=ck270}
C {devices/lab_pin.sym} 440 5250 0 0 {name=l199 lab=s3}
C {devices/lab_pin.sym} 440 5220 0 0 {name=l200 lab=vdd}
T {8/3 of n, as in the latch inverter} 460 5260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 5220 0 0 {name=Ms3bn W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 5190 0 0 {name=l201 lab=mux}
C {devices/lab_pin.sym} 820 5220 0 0 {name=l202 lab=ck180}
C {devices/lab_pin.sym} 860 5250 0 0 {name=l203 lab=s3}
C {devices/lab_pin.sym} 860 5220 0 0 {name=l204 lab=vss}
T {opens the window on the ck180 rise, four of these load mux} 880 5260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 5220 0 0 {name=Ms3bp W=5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1280 5190 0 0 {name=l205 lab=s3}
C {devices/lab_pin.sym} 1240 5220 0 0 {name=l206 lab=ck0}
C {devices/lab_pin.sym} 1280 5250 0 0 {name=l207 lab=mux}
C {devices/lab_pin.sym} 1280 5220 0 0 {name=l208 lab=vdd}
T {5/2 of n, smaller than the far TG to keep mux light} 1300 5260 0 0 0.2 0.2 {}
T {output buffer} -60 5620 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 5780 0 0 {name=Mo1n W=0.42 L=0.28 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 5750 0 0 {name=l209 lab=o1}
C {devices/lab_pin.sym} -20 5780 0 0 {name=l210 lab=mux}
C {devices/lab_pin.sym} 20 5810 0 0 {name=l211 lab=vss}
C {devices/lab_pin.sym} 20 5780 0 0 {name=l212 lab=vss}
T {light load on mux, L = 0.28 um keeps the old latency} 40 5820 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 5780 0 0 {name=Mo1p W=1.08 L=0.28 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 5750 0 0 {name=l213 lab=vdd}
C {devices/lab_pin.sym} 400 5780 0 0 {name=l214 lab=mux}
C {devices/lab_pin.sym} 440 5810 0 0 {name=l215 lab=o1}
C {devices/lab_pin.sym} 440 5780 0 0 {name=l216 lab=vdd}
T {sets high and low times at d equal (txdrv one width 999 ps)} 460 5820 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 5780 0 0 {name=Mo2n W=0.84 L=0.28 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 5750 0 0 {name=l217 lab=o2}
C {devices/lab_pin.sym} 820 5780 0 0 {name=l218 lab=o1}
C {devices/lab_pin.sym} 860 5810 0 0 {name=l219 lab=vss}
C {devices/lab_pin.sym} 860 5780 0 0 {name=l220 lab=vss}
T {L = 0.28 um for delay, see o1} 880 5820 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 5780 0 0 {name=Mo2p W=1.68 L=0.28 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1280 5750 0 0 {name=l221 lab=vdd}
C {devices/lab_pin.sym} 1240 5780 0 0 {name=l222 lab=o1}
C {devices/lab_pin.sym} 1280 5810 0 0 {name=l223 lab=o2}
C {devices/lab_pin.sym} 1280 5780 0 0 {name=l224 lab=vdd}
T {twice n for a mid-rail threshold} 1300 5820 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 5980 0 0 {name=Mo3n W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 5950 0 0 {name=l225 lab=d}
C {devices/lab_pin.sym} -20 5980 0 0 {name=l226 lab=o2}
C {devices/lab_pin.sym} 20 6010 0 0 {name=l227 lab=vss}
C {devices/lab_pin.sym} 20 5980 0 0 {name=l228 lab=vss}
T {drives predrv input, about 15 fF} 40 6020 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 5980 0 0 {name=Mo3p W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 5950 0 0 {name=l229 lab=vdd}
C {devices/lab_pin.sym} 400 5980 0 0 {name=l230 lab=o2}
C {devices/lab_pin.sym} 440 6010 0 0 {name=l231 lab=d}
C {devices/lab_pin.sym} 440 5980 0 0 {name=l232 lab=vdd}
T {twice n for a mid-rail threshold} 460 6020 0 0 0.2 0.2 {}
T {wire estimates} -60 6380 0 0 0.4 0.4 {}
C {devices/capa.sym} 0 6540 0 0 {name=Cck0 m=1 value=6f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 0 6510 0 0 {name=l233 lab=ck0}
C {devices/lab_pin.sym} 0 6570 0 0 {name=l234 lab=vss}
T {wire estimate 60 um met1, 6 fF} 20 6580 0 0 0.2 0.2 {}
C {devices/capa.sym} 420 6540 0 0 {name=Cck90 m=1 value=6f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 420 6510 0 0 {name=l235 lab=ck90}
C {devices/lab_pin.sym} 420 6570 0 0 {name=l236 lab=vss}
T {wire estimate 60 um met1, 6 fF} 440 6580 0 0 0.2 0.2 {}
C {devices/capa.sym} 840 6540 0 0 {name=Cck180 m=1 value=6f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 840 6510 0 0 {name=l237 lab=ck180}
C {devices/lab_pin.sym} 840 6570 0 0 {name=l238 lab=vss}
T {wire estimate 60 um met1, 6 fF} 860 6580 0 0 0.2 0.2 {}
C {devices/capa.sym} 1260 6540 0 0 {name=Cck270 m=1 value=6f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1260 6510 0 0 {name=l239 lab=ck270}
C {devices/lab_pin.sym} 1260 6570 0 0 {name=l240 lab=vss}
T {wire estimate 60 um met1, 6 fF} 1280 6580 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 6740 0 0 {name=Cwm m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 0 6710 0 0 {name=l241 lab=mux}
C {devices/lab_pin.sym} 0 6770 0 0 {name=l242 lab=vss}
T {wire estimate 30 um met1, 3 fF} 20 6780 0 0 0.2 0.2 {}
C {devices/capa.sym} 420 6740 0 0 {name=Cwd m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 420 6710 0 0 {name=l243 lab=d}
C {devices/lab_pin.sym} 420 6770 0 0 {name=l244 lab=vss}
T {wire estimate 50 um met1, 5 fF} 440 6780 0 0 0.2 0.2 {}
