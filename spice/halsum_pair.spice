* Two DQ bits of the byte
.subckt halsum_pair dq_0 dq_1 dqs_r dqs_w ck0 ck90 ck180 ck270 ck_h ck_hb idle rst iref
+ d0_0 d1_0 d2_0 d3_0 w5_0 w4_0 w3_0 w2_0 w1_0 w0_0
+ os_e5_0 os_e4_0 os_e3_0 os_e2_0 os_e1_0 os_e0_0 os_o5_0 os_o4_0 os_o3_0 os_o2_0 os_o1_0 os_o0_0
+ deskew5_0 deskew4_0 deskew3_0 deskew2_0 deskew1_0 deskew0_0 q3_0 q2_0 q1_0 q0_0 ck4_0
+ d0_1 d1_1 d2_1 d3_1 w5_1 w4_1 w3_1 w2_1 w1_1 w0_1
+ os_e5_1 os_e4_1 os_e3_1 os_e2_1 os_e1_1 os_e0_1 os_o5_1 os_o4_1 os_o3_1 os_o2_1 os_o1_1 os_o0_1
+ deskew5_1 deskew4_1 deskew3_1 deskew2_1 deskew1_1 deskew0_1 q3_1 q2_1 q1_1 q0_1 ck4_1
+ vdd vss

* bias
xbias iref vbn vbp vdd vss bias

* read strobe, shared by both bits
xstrobe_rx dqs_r strobe vbp vdd vss strobe_rx

* write strobe
xstrobe_tx ck_h ck_hb vss dqs_w vbn vbp vdd vss strobe_tx

* bit 0
xtx_0 d0_0 d1_0 d2_0 d3_0 ck0 ck90 ck180 ck270 idle w5_0 w4_0 w3_0 w2_0 w1_0 w0_0 dq_0 rep_0
+ vbn vbp vdd vss tx
xrx_0 dq_0 rep_0 cke_0 cko_0 ck4ref_0 rst
+ os_e5_0 os_e4_0 os_e3_0 os_e2_0 os_e1_0 os_e0_0 os_o5_0 os_o4_0 os_o3_0 os_o2_0 os_o1_0 os_o0_0
+ q3_0 q2_0 q1_0 q0_0 ck4_0 vbn vbp vdd vss rx
xclock_0 strobe deskew5_0 deskew4_0 deskew3_0 deskew2_0 deskew1_0 deskew0_0 cke_0 cko_0 ck4ref_0
+ vdd vss bit_clock

* bit 1
xtx_1 d0_1 d1_1 d2_1 d3_1 ck0 ck90 ck180 ck270 idle w5_1 w4_1 w3_1 w2_1 w1_1 w0_1 dq_1 rep_1
+ vbn vbp vdd vss tx
xrx_1 dq_1 rep_1 cke_1 cko_1 ck4ref_1 rst
+ os_e5_1 os_e4_1 os_e3_1 os_e2_1 os_e1_1 os_e0_1 os_o5_1 os_o4_1 os_o3_1 os_o2_1 os_o1_1 os_o0_1
+ q3_1 q2_1 q1_1 q0_1 ck4_1 vbn vbp vdd vss rx
xclock_1 strobe deskew5_1 deskew4_1 deskew3_1 deskew2_1 deskew1_1 deskew0_1 cke_1 cko_1 ck4ref_1
+ vdd vss bit_clock
.ends
