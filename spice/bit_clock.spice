* Read clock of one bit
.subckt bit_clock in c5 c4 c3 c2 c1 c0 cke cko ck4ref vdd vss
* trained delay
xdeskew in c5 c4 c3 c2 c1 c0 delayed vdd vss deskew

* clock tree
xclkbuf delayed cke cko ck4ref vdd vss clkbuf
.ends
