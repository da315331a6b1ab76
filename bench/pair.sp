Halsum pair: two DQ bits through their own channels, DQS_R and DQS_W shared
.param tstop=180n
.param tmax=10p
.include $ROOT/bench/channel.spice
.include $ROOT/bench/memory.spice
.include stimulus.spice

* coupled run between two bits of the pair
* next_source's backward wave, driven by the wave that the other bit launches into its
* own line instead of a bench aggressor.
.subckt next_launched victim wave vtt
.param next_db = -26
.param kb = {0.5 * pow(10, next_db / 20)}
.param tc = 0.5n
esend send 0 wave vtt 2
rsend send delay_in 50
tcoupled delay_in 0 delay_out 0 z0=50 td={2 * tc} rel=10
rdelay delay_out 0 50
bnext vtt victim i = 2 * {kb} / 50 * (v(wave) - v(vtt) - v(delay_out))
.ends next_launched

* supplies
vsupply vdd_ip 0 {vdd}
vtt vtt 0 {vdd/2}
iref vdd_ip iref 100u

* bits under test
xdut dq_0 dq_1 dqs_r dqs_w ck0 ck90 ck180 ck270 ck_h ck_hb idle rst iref
+ d0_0 d1_0 d2_0 d3_0 w5_0 w4_0 w3_0 w2_0 w1_0 w0_0
+ os_e5_0 os_e4_0 os_e3_0 os_e2_0 os_e1_0 os_e0_0 os_o5_0 os_o4_0 os_o3_0 os_o2_0 os_o1_0 os_o0_0
+ deskew5_0 deskew4_0 deskew3_0 deskew2_0 deskew1_0 deskew0_0 q3_0 q2_0 q1_0 q0_0 ck4_0
+ d0_1 d1_1 d2_1 d3_1 w5_1 w4_1 w3_1 w2_1 w1_1 w0_1
+ os_e5_1 os_e4_1 os_e3_1 os_e2_1 os_e1_1 os_e0_1 os_o5_1 os_o4_1 os_o3_1 os_o2_1 os_o1_1 os_o0_1
+ deskew5_1 deskew4_1 deskew3_1 deskew2_1 deskew1_1 deskew0_1 q3_1 q2_1 q1_1 q0_1 ck4_1
+ vdd_ip 0 halsum_pair

* waves launched into each bit's line
xlaunch_0 dq_0 dq_line_0 launched_0 vtt mem_tap
xlaunch_1 dq_1 dq_line_1 launched_1 vtt mem_tap

* package and board
xchannel_dq_0 dq_line_0 dq_far_0 channel
xchannel_dq_1 dq_line_1 dq_far_1 channel
xchannel_dqs_r dqs_r dqs_r_far channel
xchannel_dqs_w dqs_w dqs_w_far channel

* memory side
xtap_0 dq_far_0 dq_mem_0 fwd_0 vtt mem_tap
xtap_1 dq_far_1 dq_mem_1 fwd_1 vtt mem_tap
xmemory_dq_0 dq_mem_0 read_data_0 vtt mem_driver
xmemory_dq_1 dq_mem_1 read_data_1 vtt mem_driver
xmemory_dqs dqs_r_far read_strobe vtt mem_driver
xterm dqs_w_far vtt mem_term

* crosstalk, each bit from the other and from a bench neighbour on its open side
xnext_0 dq_0 neighbour1 vtt next_source
xnext_1 dq_1 neighbour2 vtt next_source
xcross_0 dq_0 launched_1 vtt next_launched
xcross_1 dq_1 launched_0 vtt next_launched

* 1 Tohm from every node to ground, as in the lane deck
.option rshunt=1e12
.tran 5p {tstop} 0 {tmax}
.save v(xdut.xrx_0.outp) v(xdut.xrx_0.outn) v(xdut.cke_0) v(xdut.cko_0) v(ck4_0)
+ v(q3_0) v(q2_0) v(q1_0) v(q0_0) v(fwd_0) v(dq_0)
+ v(xdut.xrx_1.outp) v(xdut.xrx_1.outn) v(xdut.cke_1) v(xdut.cko_1) v(ck4_1)
+ v(q3_1) v(q2_1) v(q1_1) v(q0_1) v(fwd_1) v(dq_1)
+ v(launched_0) v(launched_1) v(dqs_w_far) v(vtt) i(vsupply)
.control
run
set wr_singlescale
set wr_vecnames
wrdata pair.txt v(xdut.xrx_0.outp) v(xdut.xrx_0.outn) v(xdut.cke_0) v(xdut.cko_0) v(ck4_0) v(q3_0) v(q2_0) v(q1_0) v(q0_0) v(fwd_0) v(dq_0) v(xdut.xrx_1.outp) v(xdut.xrx_1.outn) v(xdut.cke_1) v(xdut.cko_1) v(ck4_1) v(q3_1) v(q2_1) v(q1_1) v(q0_1) v(fwd_1) v(dq_1) v(launched_0) v(launched_1) v(dqs_w_far) v(vtt) i(vsupply)
echo "pair_done = 1"
.endc
.end
