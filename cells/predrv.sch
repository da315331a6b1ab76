v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 0 0 0 {name=p1 lab=d}
C {devices/ipin.sym} -400 40 0 0 {name=p2 lab=idle}
C {devices/opin.sym} -400 80 0 0 {name=p3 lab=dp}
C {devices/opin.sym} -400 120 0 0 {name=p4 lab=dn}
C {devices/opin.sym} -400 160 0 0 {name=p5 lab=pp}
C {devices/opin.sym} -400 200 0 0 {name=p6 lab=pn}
C {devices/iopin.sym} -400 240 0 0 {name=p7 lab=vdd}
C {devices/iopin.sym} -400 280 0 0 {name=p8 lab=vss}
T {Every output is one NOR or NAND, so each crossing pair has one series stack
rising against one series stack falling and the pairs cross near VDD/2.
x1 and y1 are skewed so that a one starts early and ends late. This restores
1 UI of pad current for a 1 UI input, which the source tail otherwise shortens.} -60 0 0 0 0.3 0.3 {}
T {idle inverter and data splitter} -60 340.0 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 500.0 0 0 {name=Min W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 470.0 0 0 {name=l1 lab=ib}
C {devices/lab_pin.sym} -20 500.0 0 0 {name=l2 lab=idle}
C {devices/lab_pin.sym} 20 530.0 0 0 {name=l3 lab=vss}
C {devices/lab_pin.sym} 20 500.0 0 0 {name=l4 lab=vss}
T {static input} 40 540.0 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 500.0 0 0 {name=Mip W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 530.0 0 0 {name=l5 lab=ib}
C {devices/lab_pin.sym} 400 500.0 0 0 {name=l6 lab=idle}
C {devices/lab_pin.sym} 440 470.0 0 0 {name=l7 lab=vdd}
C {devices/lab_pin.sym} 440 500.0 0 0 {name=l8 lab=vdd}
T {twice n for a mid-rail threshold} 460 540.0 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 500.0 0 0 {name=My0n W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 470.0 0 0 {name=l9 lab=y0}
C {devices/lab_pin.sym} 820 500.0 0 0 {name=l10 lab=d}
C {devices/lab_pin.sym} 860 530.0 0 0 {name=l11 lab=vss}
C {devices/lab_pin.sym} 860 500.0 0 0 {name=l12 lab=vss}
T {splitter, matched by the TG below} 880 540.0 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 500.0 0 0 {name=My0p W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1280 530.0 0 0 {name=l13 lab=y0}
C {devices/lab_pin.sym} 1240 500.0 0 0 {name=l14 lab=d}
C {devices/lab_pin.sym} 1280 470.0 0 0 {name=l15 lab=vdd}
C {devices/lab_pin.sym} 1280 500.0 0 0 {name=l16 lab=vdd}
T {twice n for a mid-rail threshold} 1300 540.0 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 700.0 0 0 {name=Mx0n W=0.6 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 670.0 0 0 {name=l17 lab=x0}
C {devices/lab_pin.sym} -20 700.0 0 0 {name=l18 lab=vdd}
C {devices/lab_pin.sym} 20 730.0 0 0 {name=l19 lab=d}
C {devices/lab_pin.sym} 20 700.0 0 0 {name=l20 lab=vss}
T {always on, delay of inverter y0} 40 740.0 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 700.0 0 0 {name=Mx0p W=1.2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 730.0 0 0 {name=l21 lab=x0}
C {devices/lab_pin.sym} 400 700.0 0 0 {name=l22 lab=vss}
C {devices/lab_pin.sym} 440 670.0 0 0 {name=l23 lab=d}
C {devices/lab_pin.sym} 440 700.0 0 0 {name=l24 lab=vdd}
T {twice n, so both halves pass their level equally} 460 740.0 0 0 0.2 0.2 {}
T {splitter buffers} -60 940.0 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1100.0 0 0 {name=Mx1n W=1.07 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1070.0 0 0 {name=l25 lab=x1}
C {devices/lab_pin.sym} -20 1100.0 0 0 {name=l26 lab=x0}
C {devices/lab_pin.sym} 20 1130.0 0 0 {name=l27 lab=vss}
C {devices/lab_pin.sym} 20 1100.0 0 0 {name=l28 lab=vss}
T {low threshold, x rises early and falls late} 40 1140.0 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 1100.0 0 0 {name=Mx1p W=1.86 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 1130.0 0 0 {name=l29 lab=x1}
C {devices/lab_pin.sym} 400 1100.0 0 0 {name=l30 lab=x0}
C {devices/lab_pin.sym} 440 1070.0 0 0 {name=l31 lab=vdd}
C {devices/lab_pin.sym} 440 1100.0 0 0 {name=l32 lab=vdd}
T {1.7 x n, see the n text} 460 1140.0 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 1100.0 0 0 {name=My1n W=0.93 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 1070.0 0 0 {name=l33 lab=y1}
C {devices/lab_pin.sym} 820 1100.0 0 0 {name=l34 lab=y0}
C {devices/lab_pin.sym} 860 1130.0 0 0 {name=l35 lab=vss}
C {devices/lab_pin.sym} 860 1100.0 0 0 {name=l36 lab=vss}
T {high threshold, y falls early and rises late} 880 1140.0 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 1100.0 0 0 {name=My1p W=2.14 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1280 1130.0 0 0 {name=l37 lab=y1}
C {devices/lab_pin.sym} 1240 1100.0 0 0 {name=l38 lab=y0}
C {devices/lab_pin.sym} 1280 1070.0 0 0 {name=l39 lab=vdd}
C {devices/lab_pin.sym} 1280 1100.0 0 0 {name=l40 lab=vdd}
T {2.3 x n, see the n text} 1300 1140.0 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1300.0 0 0 {name=Mxn W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1270.0 0 0 {name=l41 lab=x}
C {devices/lab_pin.sym} -20 1300.0 0 0 {name=l42 lab=x1}
C {devices/lab_pin.sym} 20 1330.0 0 0 {name=l43 lab=vss}
C {devices/lab_pin.sym} 20 1300.0 0 0 {name=l44 lab=vss}
T {drives one NOR and one NAND, about 70 fF} 40 1340.0 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 1300.0 0 0 {name=Mxp W=8 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 1330.0 0 0 {name=l45 lab=x}
C {devices/lab_pin.sym} 400 1300.0 0 0 {name=l46 lab=x1}
C {devices/lab_pin.sym} 440 1270.0 0 0 {name=l47 lab=vdd}
C {devices/lab_pin.sym} 440 1300.0 0 0 {name=l48 lab=vdd}
T {twice n for a mid-rail threshold} 460 1340.0 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 1300.0 0 0 {name=Myn W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 1270.0 0 0 {name=l49 lab=y}
C {devices/lab_pin.sym} 820 1300.0 0 0 {name=l50 lab=y1}
C {devices/lab_pin.sym} 860 1330.0 0 0 {name=l51 lab=vss}
C {devices/lab_pin.sym} 860 1300.0 0 0 {name=l52 lab=vss}
T {same load as x} 880 1340.0 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 1300.0 0 0 {name=Myp W=8 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1280 1330.0 0 0 {name=l53 lab=y}
C {devices/lab_pin.sym} 1240 1300.0 0 0 {name=l54 lab=y1}
C {devices/lab_pin.sym} 1280 1270.0 0 0 {name=l55 lab=vdd}
C {devices/lab_pin.sym} 1280 1300.0 0 0 {name=l56 lab=vdd}
T {twice n for a mid-rail threshold} 1300 1340.0 0 0 0.2 0.2 {}
T {sink gates, dp = !d & !idle, dn = d | idle} -60 1540.0 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1700.0 0 0 {name=Mgdpn1 W=5.6 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1670.0 0 0 {name=l57 lab=dp}
C {devices/lab_pin.sym} -20 1700.0 0 0 {name=l58 lab=x}
C {devices/lab_pin.sym} 20 1730.0 0 0 {name=l59 lab=vss}
C {devices/lab_pin.sym} 20 1700.0 0 0 {name=l60 lab=vss}
T {drives 30 um nmos and 15 um echo pmos, about 80 fF} 40 1740.0 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 1700.0 0 0 {name=Mgdpn2 W=5.6 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 1670.0 0 0 {name=l61 lab=dp}
C {devices/lab_pin.sym} 400 1700.0 0 0 {name=l62 lab=idle}
C {devices/lab_pin.sym} 440 1730.0 0 0 {name=l63 lab=vss}
C {devices/lab_pin.sym} 440 1700.0 0 0 {name=l64 lab=vss}
T {holds the output low in idle} 460 1740.0 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 1700.0 0 0 {name=Mgdpp1 W=20 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 1730.0 0 0 {name=l65 lab=gdps}
C {devices/lab_pin.sym} 820 1700.0 0 0 {name=l66 lab=idle}
C {devices/lab_pin.sym} 860 1670.0 0 0 {name=l67 lab=vdd}
C {devices/lab_pin.sym} 860 1700.0 0 0 {name=l68 lab=vdd}
T {series pmos, matches the NAND series nmos of the partner} 880 1740.0 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 1700.0 0 0 {name=Mgdpp2 W=20 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1280 1730.0 0 0 {name=l69 lab=dp}
C {devices/lab_pin.sym} 1240 1700.0 0 0 {name=l70 lab=x}
C {devices/lab_pin.sym} 1280 1670.0 0 0 {name=l71 lab=gdps}
C {devices/lab_pin.sym} 1280 1700.0 0 0 {name=l72 lab=vdd}
T {same as p1} 1300 1740.0 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1900.0 0 0 {name=Mgdnn1 W=8 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1870.0 0 0 {name=l73 lab=dn}
C {devices/lab_pin.sym} -20 1900.0 0 0 {name=l74 lab=y}
C {devices/lab_pin.sym} 20 1930.0 0 0 {name=l75 lab=gdns}
C {devices/lab_pin.sym} 20 1900.0 0 0 {name=l76 lab=vss}
T {same load as dp} 40 1940.0 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 1900.0 0 0 {name=Mgdnn2 W=8 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 1870.0 0 0 {name=l77 lab=gdns}
C {devices/lab_pin.sym} 400 1900.0 0 0 {name=l78 lab=ib}
C {devices/lab_pin.sym} 440 1930.0 0 0 {name=l79 lab=vss}
C {devices/lab_pin.sym} 440 1900.0 0 0 {name=l80 lab=vss}
T {series nmos, matches the NOR series pmos of the partner} 460 1940.0 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 1900.0 0 0 {name=Mgdnp1 W=10 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 1930.0 0 0 {name=l81 lab=dn}
C {devices/lab_pin.sym} 820 1900.0 0 0 {name=l82 lab=y}
C {devices/lab_pin.sym} 860 1870.0 0 0 {name=l83 lab=vdd}
C {devices/lab_pin.sym} 860 1900.0 0 0 {name=l84 lab=vdd}
T {parallel pull-up, matches the single NOR nmos of the partner} 880 1940.0 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 1900.0 0 0 {name=Mgdnp2 W=10 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1280 1930.0 0 0 {name=l85 lab=dn}
C {devices/lab_pin.sym} 1240 1900.0 0 0 {name=l86 lab=ib}
C {devices/lab_pin.sym} 1280 1870.0 0 0 {name=l87 lab=vdd}
C {devices/lab_pin.sym} 1280 1900.0 0 0 {name=l88 lab=vdd}
T {holds the output high in idle} 1300 1940.0 0 0 0.2 0.2 {}
T {source gates, pp = !(d & !idle), pn = d & !idle} -60 2140.0 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2300.0 0 0 {name=Mgppn1 W=11 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 2270.0 0 0 {name=l89 lab=pp}
C {devices/lab_pin.sym} -20 2300.0 0 0 {name=l90 lab=x}
C {devices/lab_pin.sym} 20 2330.0 0 0 {name=l91 lab=gpps}
C {devices/lab_pin.sym} 20 2300.0 0 0 {name=l92 lab=vss}
T {drives 60 um pmos and 7.5 um echo nmos, about 115 fF} 40 2340.0 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 2300.0 0 0 {name=Mgppn2 W=11 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 2270.0 0 0 {name=l93 lab=gpps}
C {devices/lab_pin.sym} 400 2300.0 0 0 {name=l94 lab=ib}
C {devices/lab_pin.sym} 440 2330.0 0 0 {name=l95 lab=vss}
C {devices/lab_pin.sym} 440 2300.0 0 0 {name=l96 lab=vss}
T {series nmos, matches the NOR series pmos of the partner} 460 2340.0 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 2300.0 0 0 {name=Mgppp1 W=13.75 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 2330.0 0 0 {name=l97 lab=pp}
C {devices/lab_pin.sym} 820 2300.0 0 0 {name=l98 lab=x}
C {devices/lab_pin.sym} 860 2270.0 0 0 {name=l99 lab=vdd}
C {devices/lab_pin.sym} 860 2300.0 0 0 {name=l100 lab=vdd}
T {parallel pull-up, matches the single NOR nmos of the partner} 880 2340.0 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 2300.0 0 0 {name=Mgppp2 W=13.75 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1280 2330.0 0 0 {name=l101 lab=pp}
C {devices/lab_pin.sym} 1240 2300.0 0 0 {name=l102 lab=ib}
C {devices/lab_pin.sym} 1280 2270.0 0 0 {name=l103 lab=vdd}
C {devices/lab_pin.sym} 1280 2300.0 0 0 {name=l104 lab=vdd}
T {holds the output high in idle} 1300 2340.0 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2500.0 0 0 {name=Mgpnn1 W=7.7 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 2470.0 0 0 {name=l105 lab=pn}
C {devices/lab_pin.sym} -20 2500.0 0 0 {name=l106 lab=y}
C {devices/lab_pin.sym} 20 2530.0 0 0 {name=l107 lab=vss}
C {devices/lab_pin.sym} 20 2500.0 0 0 {name=l108 lab=vss}
T {same load as pp} 40 2540.0 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 2500.0 0 0 {name=Mgpnn2 W=7.7 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 2470.0 0 0 {name=l109 lab=pn}
C {devices/lab_pin.sym} 400 2500.0 0 0 {name=l110 lab=idle}
C {devices/lab_pin.sym} 440 2530.0 0 0 {name=l111 lab=vss}
C {devices/lab_pin.sym} 440 2500.0 0 0 {name=l112 lab=vss}
T {holds the output low in idle} 460 2540.0 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 2500.0 0 0 {name=Mgpnp1 W=27.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 2530.0 0 0 {name=l113 lab=gpns}
C {devices/lab_pin.sym} 820 2500.0 0 0 {name=l114 lab=idle}
C {devices/lab_pin.sym} 860 2470.0 0 0 {name=l115 lab=vdd}
C {devices/lab_pin.sym} 860 2500.0 0 0 {name=l116 lab=vdd}
T {series pmos, matches the NAND series nmos of the partner} 880 2540.0 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 2500.0 0 0 {name=Mgpnp2 W=27.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1280 2530.0 0 0 {name=l117 lab=pn}
C {devices/lab_pin.sym} 1240 2500.0 0 0 {name=l118 lab=y}
C {devices/lab_pin.sym} 1280 2470.0 0 0 {name=l119 lab=gpns}
C {devices/lab_pin.sym} 1280 2500.0 0 0 {name=l120 lab=vdd}
T {same as p1} 1300 2540.0 0 0 0.2 0.2 {}
T {wire estimates} -60 2740.0 0 0 0.4 0.4 {}
C {devices/capa.sym} 0 2900.0 0 0 {name=Cwdp m=1 value=8f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 0 2870.0 0 0 {name=l121 lab=dp}
C {devices/lab_pin.sym} 0 2930.0 0 0 {name=l122 lab=vss}
T {wire estimate 80 um met2 to txdrv and echo_dac, 8 fF} 20 2940.0 0 0 0.2 0.2 {}
C {devices/capa.sym} 420 2900.0 0 0 {name=Cwdn m=1 value=8f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 420 2870.0 0 0 {name=l123 lab=dn}
C {devices/lab_pin.sym} 420 2930.0 0 0 {name=l124 lab=vss}
T {wire estimate 80 um met2 to txdrv and echo_dac, 8 fF} 440 2940.0 0 0 0.2 0.2 {}
C {devices/capa.sym} 840 2900.0 0 0 {name=Cwpp m=1 value=8f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 840 2870.0 0 0 {name=l125 lab=pp}
C {devices/lab_pin.sym} 840 2930.0 0 0 {name=l126 lab=vss}
T {wire estimate 80 um met2 to txdrv and echo_dac, 8 fF} 860 2940.0 0 0 0.2 0.2 {}
C {devices/capa.sym} 1260 2900.0 0 0 {name=Cwpn m=1 value=8f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1260 2870.0 0 0 {name=l127 lab=pn}
C {devices/lab_pin.sym} 1260 2930.0 0 0 {name=l128 lab=vss}
T {wire estimate 80 um met2 to txdrv and echo_dac, 8 fF} 1280 2940.0 0 0 0.2 0.2 {}
