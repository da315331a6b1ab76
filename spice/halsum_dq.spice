* Halsum DQ slice
.subckt halsum_dq dq dqs_r dqs_w d0 d1 d2 d3 ck0 ck90 ck180 ck270 ck_h ck_hb idle
+ w5 w4 w3 w2 w1 w0
+ os_e5 os_e4 os_e3 os_e2 os_e1 os_e0 os_o5 os_o4 os_o3 os_o2 os_o1 os_o0
+ deskew5 deskew4 deskew3 deskew2 deskew1 deskew0
+ rst iref q3 q2 q1 q0 ck4 vdd vss

* bias
xbias iref vbn vbp vdd vss bias

* data transmit and echo replica
xtx d0 d1 d2 d3 ck0 ck90 ck180 ck270 idle w5 w4 w3 w2 w1 w0 dq rep vbn vbp vdd vss tx

* data receive
xrx dq rep cke cko ck4ref rst
+ os_e5 os_e4 os_e3 os_e2 os_e1 os_e0 os_o5 os_o4 os_o3 os_o2 os_o1 os_o0
+ q3 q2 q1 q0 ck4 vbn vbp vdd vss rx

* read strobe and the bit's own trained clock
xstrobe_rx dqs_r strobe vbp vdd vss strobe_rx
xclock strobe deskew5 deskew4 deskew3 deskew2 deskew1 deskew0 cke cko ck4ref vdd vss bit_clock

* write strobe, forwarded while the slice is powered
xstrobe_tx ck_h ck_hb vss dqs_w vbn vbp vdd vss strobe_tx
.ends
