* Write strobe transmitter
.subckt strobe_tx ck_h idle pad vbn vbp vdd vss

* steering gates
xpredrv ck_h idle dp dn pp pn vdd vss predrv

* pad driver
xtxdrv dp dn pp pn pad vbn vbp vdd vss txdrv
.ends
