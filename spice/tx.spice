* DQ transmit path
.subckt tx d0 d1 d2 d3 ck0 ck90 ck180 ck270 idle w5 w4 w3 w2 w1 w0 pad rep vbn vbp vdd vss

* serialise
* Bit d0 opens at d on the ck270 rise 3 UI after the ck0 rise that launched the word,
* then d1, d2 and d3 on the following ck0, ck90 and ck180 rises.
xmux4 d0 d1 d2 d3 ck0 ck90 ck180 ck270 d vdd vss mux4

* steering gates
xpredrv d idle dp dn pp pn vdd vss predrv

* pad driver
xtxdrv dp dn pp pn pad vbn vbp vdd vss txdrv

* echo replica into tia_copy
xecho dp dn pp pn w5 w4 w3 w2 w1 w0 rep vbn vbp vdd vss echo_dac
.ends
