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
C {devices/ipin.sym} -400 160 0 0 {name=p5 lab=w5}
C {devices/ipin.sym} -400 200 0 0 {name=p6 lab=w4}
C {devices/ipin.sym} -400 240 0 0 {name=p7 lab=w3}
C {devices/ipin.sym} -400 280 0 0 {name=p8 lab=w2}
C {devices/ipin.sym} -400 320 0 0 {name=p9 lab=w1}
C {devices/ipin.sym} -400 360 0 0 {name=p10 lab=w0}
C {devices/iopin.sym} -400 400 0 0 {name=p11 lab=out}
C {devices/ipin.sym} -400 440 0 0 {name=p12 lab=vbn}
C {devices/ipin.sym} -400 480 0 0 {name=p13 lab=vbp}
C {devices/iopin.sym} -400 520 0 0 {name=p14 lab=vdd}
C {devices/iopin.sym} -400 560 0 0 {name=p15 lab=vss}
T {Data are inverted by swapping the steering gates: the sink takes pp and pn,
the source dn and dp, so out carries the pad current inverted.
A clear bit has its source gate tied off, so it draws no current. w changes only
between training updates, and the gate settles within a few ns of a change.
The sink is biased from vbne, a diode of its own sub-units fed by source sub-units,
and vbn is not used. Narrow sub-units copied from the wide vbn unit move apart from
the source sub-units over the corners, by 12 % at ff.} -60 0 0 0 0.3 0.3 {}
T {bit inverters} -60 340.0 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 500.0 0 0 {name=Miw5n W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 470.0 0 0 {name=l1 lab=w5b}
C {devices/lab_pin.sym} -20 500.0 0 0 {name=l2 lab=w5}
C {devices/lab_pin.sym} 20 530.0 0 0 {name=l3 lab=vss}
C {devices/lab_pin.sym} 20 500.0 0 0 {name=l4 lab=vss}
T {static code input} 40 540.0 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 500.0 0 0 {name=Miw5p W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 530.0 0 0 {name=l5 lab=w5b}
C {devices/lab_pin.sym} 400 500.0 0 0 {name=l6 lab=w5}
C {devices/lab_pin.sym} 440 470.0 0 0 {name=l7 lab=vdd}
C {devices/lab_pin.sym} 440 500.0 0 0 {name=l8 lab=vdd}
T {twice n for a mid-rail threshold} 460 540.0 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 500.0 0 0 {name=Miw4n W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 470.0 0 0 {name=l9 lab=w4b}
C {devices/lab_pin.sym} 820 500.0 0 0 {name=l10 lab=w4}
C {devices/lab_pin.sym} 860 530.0 0 0 {name=l11 lab=vss}
C {devices/lab_pin.sym} 860 500.0 0 0 {name=l12 lab=vss}
T {static code input} 880 540.0 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 500.0 0 0 {name=Miw4p W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1280 530.0 0 0 {name=l13 lab=w4b}
C {devices/lab_pin.sym} 1240 500.0 0 0 {name=l14 lab=w4}
C {devices/lab_pin.sym} 1280 470.0 0 0 {name=l15 lab=vdd}
C {devices/lab_pin.sym} 1280 500.0 0 0 {name=l16 lab=vdd}
T {twice n for a mid-rail threshold} 1300 540.0 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 700.0 0 0 {name=Miw3n W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 670.0 0 0 {name=l17 lab=w3b}
C {devices/lab_pin.sym} -20 700.0 0 0 {name=l18 lab=w3}
C {devices/lab_pin.sym} 20 730.0 0 0 {name=l19 lab=vss}
C {devices/lab_pin.sym} 20 700.0 0 0 {name=l20 lab=vss}
T {static code input} 40 740.0 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 700.0 0 0 {name=Miw3p W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 730.0 0 0 {name=l21 lab=w3b}
C {devices/lab_pin.sym} 400 700.0 0 0 {name=l22 lab=w3}
C {devices/lab_pin.sym} 440 670.0 0 0 {name=l23 lab=vdd}
C {devices/lab_pin.sym} 440 700.0 0 0 {name=l24 lab=vdd}
T {twice n for a mid-rail threshold} 460 740.0 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 700.0 0 0 {name=Miw2n W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 670.0 0 0 {name=l25 lab=w2b}
C {devices/lab_pin.sym} 820 700.0 0 0 {name=l26 lab=w2}
C {devices/lab_pin.sym} 860 730.0 0 0 {name=l27 lab=vss}
C {devices/lab_pin.sym} 860 700.0 0 0 {name=l28 lab=vss}
T {static code input} 880 740.0 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 700.0 0 0 {name=Miw2p W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1280 730.0 0 0 {name=l29 lab=w2b}
C {devices/lab_pin.sym} 1240 700.0 0 0 {name=l30 lab=w2}
C {devices/lab_pin.sym} 1280 670.0 0 0 {name=l31 lab=vdd}
C {devices/lab_pin.sym} 1280 700.0 0 0 {name=l32 lab=vdd}
T {twice n for a mid-rail threshold} 1300 740.0 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 900.0 0 0 {name=Miw1n W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 870.0 0 0 {name=l33 lab=w1b}
C {devices/lab_pin.sym} -20 900.0 0 0 {name=l34 lab=w1}
C {devices/lab_pin.sym} 20 930.0 0 0 {name=l35 lab=vss}
C {devices/lab_pin.sym} 20 900.0 0 0 {name=l36 lab=vss}
T {static code input} 40 940.0 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 900.0 0 0 {name=Miw1p W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 930.0 0 0 {name=l37 lab=w1b}
C {devices/lab_pin.sym} 400 900.0 0 0 {name=l38 lab=w1}
C {devices/lab_pin.sym} 440 870.0 0 0 {name=l39 lab=vdd}
C {devices/lab_pin.sym} 440 900.0 0 0 {name=l40 lab=vdd}
T {twice n for a mid-rail threshold} 460 940.0 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 900.0 0 0 {name=Miw0n W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 870.0 0 0 {name=l41 lab=w0b}
C {devices/lab_pin.sym} 820 900.0 0 0 {name=l42 lab=w0}
C {devices/lab_pin.sym} 860 930.0 0 0 {name=l43 lab=vss}
C {devices/lab_pin.sym} 860 900.0 0 0 {name=l44 lab=vss}
T {static code input} 880 940.0 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 900.0 0 0 {name=Miw0p W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1280 930.0 0 0 {name=l45 lab=w0b}
C {devices/lab_pin.sym} 1240 900.0 0 0 {name=l46 lab=w0}
C {devices/lab_pin.sym} 1280 870.0 0 0 {name=l47 lab=vdd}
C {devices/lab_pin.sym} 1280 900.0 0 0 {name=l48 lab=vdd}
T {twice n for a mid-rail threshold} 1300 940.0 0 0 0.2 0.2 {}
T {binary sink, one sub-unit is one LSB} -60 1140.0 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1300.0 0 0 {name=Mnw0 W=0.485 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1270.0 0 0 {name=l49 lab=ntail}
C {devices/lab_pin.sym} -20 1300.0 0 0 {name=l50 lab=gnw0}
C {devices/lab_pin.sym} 20 1330.0 0 0 {name=l51 lab=vss}
C {devices/lab_pin.sym} 20 1300.0 0 0 {name=l52 lab=vss}
T {1 LSB, same sub-unit as the sink reference} 40 1340.0 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 1300.0 0 0 {name=Mnw1 W=0.485 L=0.5 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 1270.0 0 0 {name=l53 lab=ntail}
C {devices/lab_pin.sym} 400 1300.0 0 0 {name=l54 lab=gnw1}
C {devices/lab_pin.sym} 440 1330.0 0 0 {name=l55 lab=vss}
C {devices/lab_pin.sym} 440 1300.0 0 0 {name=l56 lab=vss}
T {2 sub-units} 460 1340.0 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 1300.0 0 0 {name=Mnw2 W=0.485 L=0.5 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 1270.0 0 0 {name=l57 lab=ntail}
C {devices/lab_pin.sym} 820 1300.0 0 0 {name=l58 lab=gnw2}
C {devices/lab_pin.sym} 860 1330.0 0 0 {name=l59 lab=vss}
C {devices/lab_pin.sym} 860 1300.0 0 0 {name=l60 lab=vss}
T {4 sub-units} 880 1340.0 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 1300.0 0 0 {name=Mnw3 W=0.485 L=0.5 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1280 1270.0 0 0 {name=l61 lab=ntail}
C {devices/lab_pin.sym} 1240 1300.0 0 0 {name=l62 lab=gnw3}
C {devices/lab_pin.sym} 1280 1330.0 0 0 {name=l63 lab=vss}
C {devices/lab_pin.sym} 1280 1300.0 0 0 {name=l64 lab=vss}
T {8 sub-units} 1300 1340.0 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1500.0 0 0 {name=Mnw4 W=0.485 L=0.5 nf=1 mult=16 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1470.0 0 0 {name=l65 lab=ntail}
C {devices/lab_pin.sym} -20 1500.0 0 0 {name=l66 lab=gnw4}
C {devices/lab_pin.sym} 20 1530.0 0 0 {name=l67 lab=vss}
C {devices/lab_pin.sym} 20 1500.0 0 0 {name=l68 lab=vss}
T {16 sub-units} 40 1540.0 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 1500.0 0 0 {name=Mnw5 W=0.485 L=0.5 nf=1 mult=32 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 1470.0 0 0 {name=l69 lab=ntail}
C {devices/lab_pin.sym} 400 1500.0 0 0 {name=l70 lab=gnw5}
C {devices/lab_pin.sym} 440 1530.0 0 0 {name=l71 lab=vss}
C {devices/lab_pin.sym} 440 1500.0 0 0 {name=l72 lab=vss}
T {32 sub-units} 460 1540.0 0 0 0.2 0.2 {}
T {sink bit gates, vbne when the bit is set, vss when clear} -60 1740.0 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1900.0 0 0 {name=Mgnw5n W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1870.0 0 0 {name=l73 lab=gnw5}
C {devices/lab_pin.sym} -20 1900.0 0 0 {name=l74 lab=w5}
C {devices/lab_pin.sym} 20 1930.0 0 0 {name=l75 lab=vbne}
C {devices/lab_pin.sym} 20 1900.0 0 0 {name=l76 lab=vss}
T {no dc current, minimum} 40 1940.0 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 1900.0 0 0 {name=Mgnw5p W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 1930.0 0 0 {name=l77 lab=gnw5}
C {devices/lab_pin.sym} 400 1900.0 0 0 {name=l78 lab=w5b}
C {devices/lab_pin.sym} 440 1870.0 0 0 {name=l79 lab=vbne}
C {devices/lab_pin.sym} 440 1900.0 0 0 {name=l80 lab=vdd}
T {same as n} 460 1940.0 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 1900.0 0 0 {name=Mgnw5off W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 1870.0 0 0 {name=l81 lab=gnw5}
C {devices/lab_pin.sym} 820 1900.0 0 0 {name=l82 lab=w5b}
C {devices/lab_pin.sym} 860 1930.0 0 0 {name=l83 lab=vss}
C {devices/lab_pin.sym} 860 1900.0 0 0 {name=l84 lab=vss}
T {turns the bit off} 880 1940.0 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 1900.0 0 0 {name=Mgnw4n W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1280 1870.0 0 0 {name=l85 lab=gnw4}
C {devices/lab_pin.sym} 1240 1900.0 0 0 {name=l86 lab=w4}
C {devices/lab_pin.sym} 1280 1930.0 0 0 {name=l87 lab=vbne}
C {devices/lab_pin.sym} 1280 1900.0 0 0 {name=l88 lab=vss}
T {no dc current, minimum} 1300 1940.0 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2100.0 0 0 {name=Mgnw4p W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 2130.0 0 0 {name=l89 lab=gnw4}
C {devices/lab_pin.sym} -20 2100.0 0 0 {name=l90 lab=w4b}
C {devices/lab_pin.sym} 20 2070.0 0 0 {name=l91 lab=vbne}
C {devices/lab_pin.sym} 20 2100.0 0 0 {name=l92 lab=vdd}
T {same as n} 40 2140.0 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 2100.0 0 0 {name=Mgnw4off W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 2070.0 0 0 {name=l93 lab=gnw4}
C {devices/lab_pin.sym} 400 2100.0 0 0 {name=l94 lab=w4b}
C {devices/lab_pin.sym} 440 2130.0 0 0 {name=l95 lab=vss}
C {devices/lab_pin.sym} 440 2100.0 0 0 {name=l96 lab=vss}
T {turns the bit off} 460 2140.0 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 2100.0 0 0 {name=Mgnw3n W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 2070.0 0 0 {name=l97 lab=gnw3}
C {devices/lab_pin.sym} 820 2100.0 0 0 {name=l98 lab=w3}
C {devices/lab_pin.sym} 860 2130.0 0 0 {name=l99 lab=vbne}
C {devices/lab_pin.sym} 860 2100.0 0 0 {name=l100 lab=vss}
T {no dc current, minimum} 880 2140.0 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 2100.0 0 0 {name=Mgnw3p W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1280 2130.0 0 0 {name=l101 lab=gnw3}
C {devices/lab_pin.sym} 1240 2100.0 0 0 {name=l102 lab=w3b}
C {devices/lab_pin.sym} 1280 2070.0 0 0 {name=l103 lab=vbne}
C {devices/lab_pin.sym} 1280 2100.0 0 0 {name=l104 lab=vdd}
T {same as n} 1300 2140.0 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2300.0 0 0 {name=Mgnw3off W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 2270.0 0 0 {name=l105 lab=gnw3}
C {devices/lab_pin.sym} -20 2300.0 0 0 {name=l106 lab=w3b}
C {devices/lab_pin.sym} 20 2330.0 0 0 {name=l107 lab=vss}
C {devices/lab_pin.sym} 20 2300.0 0 0 {name=l108 lab=vss}
T {turns the bit off} 40 2340.0 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 2300.0 0 0 {name=Mgnw2n W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 2270.0 0 0 {name=l109 lab=gnw2}
C {devices/lab_pin.sym} 400 2300.0 0 0 {name=l110 lab=w2}
C {devices/lab_pin.sym} 440 2330.0 0 0 {name=l111 lab=vbne}
C {devices/lab_pin.sym} 440 2300.0 0 0 {name=l112 lab=vss}
T {no dc current, minimum} 460 2340.0 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 2300.0 0 0 {name=Mgnw2p W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 2330.0 0 0 {name=l113 lab=gnw2}
C {devices/lab_pin.sym} 820 2300.0 0 0 {name=l114 lab=w2b}
C {devices/lab_pin.sym} 860 2270.0 0 0 {name=l115 lab=vbne}
C {devices/lab_pin.sym} 860 2300.0 0 0 {name=l116 lab=vdd}
T {same as n} 880 2340.0 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 2300.0 0 0 {name=Mgnw2off W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1280 2270.0 0 0 {name=l117 lab=gnw2}
C {devices/lab_pin.sym} 1240 2300.0 0 0 {name=l118 lab=w2b}
C {devices/lab_pin.sym} 1280 2330.0 0 0 {name=l119 lab=vss}
C {devices/lab_pin.sym} 1280 2300.0 0 0 {name=l120 lab=vss}
T {turns the bit off} 1300 2340.0 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2500.0 0 0 {name=Mgnw1n W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 2470.0 0 0 {name=l121 lab=gnw1}
C {devices/lab_pin.sym} -20 2500.0 0 0 {name=l122 lab=w1}
C {devices/lab_pin.sym} 20 2530.0 0 0 {name=l123 lab=vbne}
C {devices/lab_pin.sym} 20 2500.0 0 0 {name=l124 lab=vss}
T {no dc current, minimum} 40 2540.0 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 2500.0 0 0 {name=Mgnw1p W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 2530.0 0 0 {name=l125 lab=gnw1}
C {devices/lab_pin.sym} 400 2500.0 0 0 {name=l126 lab=w1b}
C {devices/lab_pin.sym} 440 2470.0 0 0 {name=l127 lab=vbne}
C {devices/lab_pin.sym} 440 2500.0 0 0 {name=l128 lab=vdd}
T {same as n} 460 2540.0 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 2500.0 0 0 {name=Mgnw1off W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 2470.0 0 0 {name=l129 lab=gnw1}
C {devices/lab_pin.sym} 820 2500.0 0 0 {name=l130 lab=w1b}
C {devices/lab_pin.sym} 860 2530.0 0 0 {name=l131 lab=vss}
C {devices/lab_pin.sym} 860 2500.0 0 0 {name=l132 lab=vss}
T {turns the bit off} 880 2540.0 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 2500.0 0 0 {name=Mgnw0n W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1280 2470.0 0 0 {name=l133 lab=gnw0}
C {devices/lab_pin.sym} 1240 2500.0 0 0 {name=l134 lab=w0}
C {devices/lab_pin.sym} 1280 2530.0 0 0 {name=l135 lab=vbne}
C {devices/lab_pin.sym} 1280 2500.0 0 0 {name=l136 lab=vss}
T {no dc current, minimum} 1300 2540.0 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2700.0 0 0 {name=Mgnw0p W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 2730.0 0 0 {name=l137 lab=gnw0}
C {devices/lab_pin.sym} -20 2700.0 0 0 {name=l138 lab=w0b}
C {devices/lab_pin.sym} 20 2670.0 0 0 {name=l139 lab=vbne}
C {devices/lab_pin.sym} 20 2700.0 0 0 {name=l140 lab=vdd}
T {same as n} 40 2740.0 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 2700.0 0 0 {name=Mgnw0off W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 2670.0 0 0 {name=l141 lab=gnw0}
C {devices/lab_pin.sym} 400 2700.0 0 0 {name=l142 lab=w0b}
C {devices/lab_pin.sym} 440 2730.0 0 0 {name=l143 lab=vss}
C {devices/lab_pin.sym} 440 2700.0 0 0 {name=l144 lab=vss}
T {turns the bit off} 460 2740.0 0 0 0.2 0.2 {}
T {binary source, one sub-unit is one LSB} -60 2940.0 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 3100.0 0 0 {name=Mpw0 W=1.10 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 3130.0 0 0 {name=l145 lab=ptail}
C {devices/lab_pin.sym} -20 3100.0 0 0 {name=l146 lab=gpw0}
C {devices/lab_pin.sym} 20 3070.0 0 0 {name=l147 lab=vdd}
C {devices/lab_pin.sym} 20 3100.0 0 0 {name=l148 lab=vdd}
T {1 x 10.4 uA at tt, W from simulation for the 63 LSB full scale} 40 3140.0 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 3100.0 0 0 {name=Mpw1 W=1.10 L=0.5 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 3130.0 0 0 {name=l149 lab=ptail}
C {devices/lab_pin.sym} 400 3100.0 0 0 {name=l150 lab=gpw1}
C {devices/lab_pin.sym} 440 3070.0 0 0 {name=l151 lab=vdd}
C {devices/lab_pin.sym} 440 3100.0 0 0 {name=l152 lab=vdd}
T {2 sub-units} 460 3140.0 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 3100.0 0 0 {name=Mpw2 W=1.10 L=0.5 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 3130.0 0 0 {name=l153 lab=ptail}
C {devices/lab_pin.sym} 820 3100.0 0 0 {name=l154 lab=gpw2}
C {devices/lab_pin.sym} 860 3070.0 0 0 {name=l155 lab=vdd}
C {devices/lab_pin.sym} 860 3100.0 0 0 {name=l156 lab=vdd}
T {4 sub-units} 880 3140.0 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 3100.0 0 0 {name=Mpw3 W=1.10 L=0.5 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1280 3130.0 0 0 {name=l157 lab=ptail}
C {devices/lab_pin.sym} 1240 3100.0 0 0 {name=l158 lab=gpw3}
C {devices/lab_pin.sym} 1280 3070.0 0 0 {name=l159 lab=vdd}
C {devices/lab_pin.sym} 1280 3100.0 0 0 {name=l160 lab=vdd}
T {8 sub-units} 1300 3140.0 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 3300.0 0 0 {name=Mpw4 W=1.10 L=0.5 nf=1 mult=16 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 3330.0 0 0 {name=l161 lab=ptail}
C {devices/lab_pin.sym} -20 3300.0 0 0 {name=l162 lab=gpw4}
C {devices/lab_pin.sym} 20 3270.0 0 0 {name=l163 lab=vdd}
C {devices/lab_pin.sym} 20 3300.0 0 0 {name=l164 lab=vdd}
T {16 sub-units} 40 3340.0 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 3300.0 0 0 {name=Mpw5 W=1.10 L=0.5 nf=1 mult=32 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 3330.0 0 0 {name=l165 lab=ptail}
C {devices/lab_pin.sym} 400 3300.0 0 0 {name=l166 lab=gpw5}
C {devices/lab_pin.sym} 440 3270.0 0 0 {name=l167 lab=vdd}
C {devices/lab_pin.sym} 440 3300.0 0 0 {name=l168 lab=vdd}
T {32 sub-units} 460 3340.0 0 0 0.2 0.2 {}
T {source bit gates, vbp when the bit is set, vdd when clear} -60 3540.0 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 3700.0 0 0 {name=Mgpw5n W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 3670.0 0 0 {name=l169 lab=gpw5}
C {devices/lab_pin.sym} -20 3700.0 0 0 {name=l170 lab=w5}
C {devices/lab_pin.sym} 20 3730.0 0 0 {name=l171 lab=vbp}
C {devices/lab_pin.sym} 20 3700.0 0 0 {name=l172 lab=vss}
T {no dc current, minimum} 40 3740.0 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 3700.0 0 0 {name=Mgpw5p W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 3730.0 0 0 {name=l173 lab=gpw5}
C {devices/lab_pin.sym} 400 3700.0 0 0 {name=l174 lab=w5b}
C {devices/lab_pin.sym} 440 3670.0 0 0 {name=l175 lab=vbp}
C {devices/lab_pin.sym} 440 3700.0 0 0 {name=l176 lab=vdd}
T {same as n} 460 3740.0 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 3700.0 0 0 {name=Mgpw5off W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 3730.0 0 0 {name=l177 lab=gpw5}
C {devices/lab_pin.sym} 820 3700.0 0 0 {name=l178 lab=w5}
C {devices/lab_pin.sym} 860 3670.0 0 0 {name=l179 lab=vdd}
C {devices/lab_pin.sym} 860 3700.0 0 0 {name=l180 lab=vdd}
T {turns the bit off} 880 3740.0 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 3700.0 0 0 {name=Mgpw4n W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1280 3670.0 0 0 {name=l181 lab=gpw4}
C {devices/lab_pin.sym} 1240 3700.0 0 0 {name=l182 lab=w4}
C {devices/lab_pin.sym} 1280 3730.0 0 0 {name=l183 lab=vbp}
C {devices/lab_pin.sym} 1280 3700.0 0 0 {name=l184 lab=vss}
T {no dc current, minimum} 1300 3740.0 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 3900.0 0 0 {name=Mgpw4p W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 3930.0 0 0 {name=l185 lab=gpw4}
C {devices/lab_pin.sym} -20 3900.0 0 0 {name=l186 lab=w4b}
C {devices/lab_pin.sym} 20 3870.0 0 0 {name=l187 lab=vbp}
C {devices/lab_pin.sym} 20 3900.0 0 0 {name=l188 lab=vdd}
T {same as n} 40 3940.0 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 3900.0 0 0 {name=Mgpw4off W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 3930.0 0 0 {name=l189 lab=gpw4}
C {devices/lab_pin.sym} 400 3900.0 0 0 {name=l190 lab=w4}
C {devices/lab_pin.sym} 440 3870.0 0 0 {name=l191 lab=vdd}
C {devices/lab_pin.sym} 440 3900.0 0 0 {name=l192 lab=vdd}
T {turns the bit off} 460 3940.0 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 3900.0 0 0 {name=Mgpw3n W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 3870.0 0 0 {name=l193 lab=gpw3}
C {devices/lab_pin.sym} 820 3900.0 0 0 {name=l194 lab=w3}
C {devices/lab_pin.sym} 860 3930.0 0 0 {name=l195 lab=vbp}
C {devices/lab_pin.sym} 860 3900.0 0 0 {name=l196 lab=vss}
T {no dc current, minimum} 880 3940.0 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 3900.0 0 0 {name=Mgpw3p W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1280 3930.0 0 0 {name=l197 lab=gpw3}
C {devices/lab_pin.sym} 1240 3900.0 0 0 {name=l198 lab=w3b}
C {devices/lab_pin.sym} 1280 3870.0 0 0 {name=l199 lab=vbp}
C {devices/lab_pin.sym} 1280 3900.0 0 0 {name=l200 lab=vdd}
T {same as n} 1300 3940.0 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 4100.0 0 0 {name=Mgpw3off W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 4130.0 0 0 {name=l201 lab=gpw3}
C {devices/lab_pin.sym} -20 4100.0 0 0 {name=l202 lab=w3}
C {devices/lab_pin.sym} 20 4070.0 0 0 {name=l203 lab=vdd}
C {devices/lab_pin.sym} 20 4100.0 0 0 {name=l204 lab=vdd}
T {turns the bit off} 40 4140.0 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 4100.0 0 0 {name=Mgpw2n W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 4070.0 0 0 {name=l205 lab=gpw2}
C {devices/lab_pin.sym} 400 4100.0 0 0 {name=l206 lab=w2}
C {devices/lab_pin.sym} 440 4130.0 0 0 {name=l207 lab=vbp}
C {devices/lab_pin.sym} 440 4100.0 0 0 {name=l208 lab=vss}
T {no dc current, minimum} 460 4140.0 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 4100.0 0 0 {name=Mgpw2p W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 4130.0 0 0 {name=l209 lab=gpw2}
C {devices/lab_pin.sym} 820 4100.0 0 0 {name=l210 lab=w2b}
C {devices/lab_pin.sym} 860 4070.0 0 0 {name=l211 lab=vbp}
C {devices/lab_pin.sym} 860 4100.0 0 0 {name=l212 lab=vdd}
T {same as n} 880 4140.0 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 4100.0 0 0 {name=Mgpw2off W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1280 4130.0 0 0 {name=l213 lab=gpw2}
C {devices/lab_pin.sym} 1240 4100.0 0 0 {name=l214 lab=w2}
C {devices/lab_pin.sym} 1280 4070.0 0 0 {name=l215 lab=vdd}
C {devices/lab_pin.sym} 1280 4100.0 0 0 {name=l216 lab=vdd}
T {turns the bit off} 1300 4140.0 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 4300.0 0 0 {name=Mgpw1n W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 4270.0 0 0 {name=l217 lab=gpw1}
C {devices/lab_pin.sym} -20 4300.0 0 0 {name=l218 lab=w1}
C {devices/lab_pin.sym} 20 4330.0 0 0 {name=l219 lab=vbp}
C {devices/lab_pin.sym} 20 4300.0 0 0 {name=l220 lab=vss}
T {no dc current, minimum} 40 4340.0 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 4300.0 0 0 {name=Mgpw1p W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 4330.0 0 0 {name=l221 lab=gpw1}
C {devices/lab_pin.sym} 400 4300.0 0 0 {name=l222 lab=w1b}
C {devices/lab_pin.sym} 440 4270.0 0 0 {name=l223 lab=vbp}
C {devices/lab_pin.sym} 440 4300.0 0 0 {name=l224 lab=vdd}
T {same as n} 460 4340.0 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 4300.0 0 0 {name=Mgpw1off W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 4330.0 0 0 {name=l225 lab=gpw1}
C {devices/lab_pin.sym} 820 4300.0 0 0 {name=l226 lab=w1}
C {devices/lab_pin.sym} 860 4270.0 0 0 {name=l227 lab=vdd}
C {devices/lab_pin.sym} 860 4300.0 0 0 {name=l228 lab=vdd}
T {turns the bit off} 880 4340.0 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 4300.0 0 0 {name=Mgpw0n W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1280 4270.0 0 0 {name=l229 lab=gpw0}
C {devices/lab_pin.sym} 1240 4300.0 0 0 {name=l230 lab=w0}
C {devices/lab_pin.sym} 1280 4330.0 0 0 {name=l231 lab=vbp}
C {devices/lab_pin.sym} 1280 4300.0 0 0 {name=l232 lab=vss}
T {no dc current, minimum} 1300 4340.0 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 4500.0 0 0 {name=Mgpw0p W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 4530.0 0 0 {name=l233 lab=gpw0}
C {devices/lab_pin.sym} -20 4500.0 0 0 {name=l234 lab=w0b}
C {devices/lab_pin.sym} 20 4470.0 0 0 {name=l235 lab=vbp}
C {devices/lab_pin.sym} 20 4500.0 0 0 {name=l236 lab=vdd}
T {same as n} 40 4540.0 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 4500.0 0 0 {name=Mgpw0off W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 4530.0 0 0 {name=l237 lab=gpw0}
C {devices/lab_pin.sym} 400 4500.0 0 0 {name=l238 lab=w0}
C {devices/lab_pin.sym} 440 4470.0 0 0 {name=l239 lab=vdd}
C {devices/lab_pin.sym} 440 4500.0 0 0 {name=l240 lab=vdd}
T {turns the bit off} 460 4540.0 0 0 0.2 0.2 {}
T {sink steering pair} -60 4740.0 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 4900.0 0 0 {name=Mnpad W=7.5 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 4870.0 0 0 {name=l241 lab=out}
C {devices/lab_pin.sym} -20 4900.0 0 0 {name=l242 lab=pn}
C {devices/lab_pin.sym} 20 4930.0 0 0 {name=l243 lab=ntail}
C {devices/lab_pin.sym} 20 4900.0 0 0 {name=l244 lab=vss}
T {quarter of txdrv, 0.2 V drop at full current keeps the sink above 0.65 V} 40 4940.0 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 4900.0 0 0 {name=Mndum W=7.5 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 4870.0 0 0 {name=l245 lab=ndum}
C {devices/lab_pin.sym} 400 4900.0 0 0 {name=l246 lab=pp}
C {devices/lab_pin.sym} 440 4930.0 0 0 {name=l247 lab=ntail}
C {devices/lab_pin.sym} 440 4900.0 0 0 {name=l248 lab=vss}
T {same as the pad side} 460 4940.0 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 840 4900.0 0 0 {name=Mnhold W=7.5 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 860 4870.0 0 0 {name=l249 lab=vdd}
C {devices/lab_pin.sym} 820 4900.0 0 0 {name=l250 lab=vdd}
C {devices/lab_pin.sym} 860 4930.0 0 0 {name=l251 lab=ndum}
C {devices/lab_pin.sym} 860 4900.0 0 0 {name=l252 lab=vss}
T {follower holds ndum near VDD/2 at full sink current} 880 4940.0 0 0 0.2 0.2 {}
T {source steering pair} -60 5140.0 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 5300.0 0 0 {name=Mppad W=15 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 5330.0 0 0 {name=l253 lab=out}
C {devices/lab_pin.sym} -20 5300.0 0 0 {name=l254 lab=dn}
C {devices/lab_pin.sym} 20 5270.0 0 0 {name=l255 lab=ptail}
C {devices/lab_pin.sym} 20 5300.0 0 0 {name=l256 lab=ptail}
T {quarter of txdrv, own n-well on ptail, 0.35 V drop at full current} 40 5340.0 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 5300.0 0 0 {name=Mpdum W=15 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 5330.0 0 0 {name=l257 lab=pdum}
C {devices/lab_pin.sym} 400 5300.0 0 0 {name=l258 lab=dp}
C {devices/lab_pin.sym} 440 5270.0 0 0 {name=l259 lab=ptail}
C {devices/lab_pin.sym} 440 5300.0 0 0 {name=l260 lab=ptail}
T {same as the pad side} 460 5340.0 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 5300.0 0 0 {name=Mphold W=10 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 5270.0 0 0 {name=l261 lab=pdum}
C {devices/lab_pin.sym} 820 5300.0 0 0 {name=l262 lab=pdum}
C {devices/lab_pin.sym} 860 5330.0 0 0 {name=l263 lab=vss}
C {devices/lab_pin.sym} 860 5300.0 0 0 {name=l264 lab=vss}
T {diode holds pdum near VDD/2 at full source current} 880 5340.0 0 0 0.2 0.2 {}
T {wire estimates} -60 5540.0 0 0 0.4 0.4 {}
C {devices/capa.sym} 0 5700.0 0 0 {name=Cwout m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 0 5670.0 0 0 {name=l265 lab=out}
C {devices/lab_pin.sym} 0 5730.0 0 0 {name=l266 lab=vss}
T {wire estimate 30 um met2 to tia_copy, 3 fF} 20 5740.0 0 0 0.2 0.2 {}
C {devices/capa.sym} 420 5700.0 0 0 {name=Cwn m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 420 5670.0 0 0 {name=l267 lab=ntail}
C {devices/lab_pin.sym} 420 5730.0 0 0 {name=l268 lab=vss}
T {wire estimate 30 um met1, 3 fF} 440 5740.0 0 0 0.2 0.2 {}
C {devices/capa.sym} 840 5700.0 0 0 {name=Cwp m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 840 5670.0 0 0 {name=l269 lab=ptail}
C {devices/lab_pin.sym} 840 5730.0 0 0 {name=l270 lab=vss}
T {wire estimate 30 um met1, 3 fF} 860 5740.0 0 0 0.2 0.2 {}
T {sink reference} -60 5940.0 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 6100.0 0 0 {name=Mpref W=1.10 L=0.5 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 6130.0 0 0 {name=l271 lab=vbne}
C {devices/lab_pin.sym} -20 6100.0 0 0 {name=l272 lab=vbp}
C {devices/lab_pin.sym} 20 6070.0 0 0 {name=l273 lab=vdd}
C {devices/lab_pin.sym} 20 6100.0 0 0 {name=l274 lab=vdd}
T {4 source sub-units, 43 uA at tt} 40 6140.0 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 6100.0 0 0 {name=Mnref W=0.485 L=0.5 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 6070.0 0 0 {name=l275 lab=vbne}
C {devices/lab_pin.sym} 400 6100.0 0 0 {name=l276 lab=vbne}
C {devices/lab_pin.sym} 440 6130.0 0 0 {name=l277 lab=vss}
C {devices/lab_pin.sym} 440 6100.0 0 0 {name=l278 lab=vss}
T {4 sink sub-units, sets vbne} 460 6140.0 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 840 6100.0 0 0 {name=CVBNE model=cap_mim_m3_1 W=22.2 L=22.2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 840 6070.0 0 0 {name=l279 lab=vbne}
C {devices/lab_pin.sym} 840 6130.0 0 0 {name=l280 lab=vss}
T {1 pF MIM: ripple on vbne 1 mV p-p at ff, 16 mV without} 860 6140.0 0 0 0.2 0.2 {}
