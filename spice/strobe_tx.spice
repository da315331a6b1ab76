* Write strobe transmitter
.subckt strobe_tx ck_h ck_hb idle pad vbn vbp vdd vss

* 1010 through a copy of mux4's selection and buffer
xmux ck_h ck_hb d vdd vss strobe_mux

* steering gates
xpredrv d idle dp dn pp pn vdd vss predrv

* pad driver
xtxdrv dp dn pp pn pad vbn vbp vdd vss txdrv

* predrv load of the data path's echo_dac
* The copy runs at code zero, so it draws no current and its output can sit on vss.
xecho dp dn pp pn vss vss vss vss vss vss vss vbn vbp vdd vss echo_dac
.ends
