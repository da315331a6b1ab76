Halsum lane: DQ, DQS_R and DQS_W through their channels
.param tstop=180n
.param tmax=10p
.include $ROOT/bench/channel.spice
.include $ROOT/bench/memory.spice
.include stimulus.spice

* supplies
vsupply vdd_ip 0 {vdd}
vtt vtt 0 {vdd/2}
iref vdd_ip iref 100u

* slice under test
xdut dq dqs_r dqs_w d0 d1 d2 d3 ck0 ck90 ck180 ck270 ck_h ck_hb idle
+ w5 w4 w3 w2 w1 w0
+ os_e5 os_e4 os_e3 os_e2 os_e1 os_e0 os_o5 os_o4 os_o3 os_o2 os_o1 os_o0
+ deskew5 deskew4 deskew3 deskew2 deskew1 deskew0
+ rst iref q3 q2 q1 q0 ck4 vdd_ip 0 halsum_dq

* package and board
xchannel_dq dq dq_far channel
xchannel_dqs_r dqs_r dqs_r_far channel
xchannel_dqs_w dqs_w dqs_w_far channel

* memory side
xtap dq_far dq_mem fwd vtt mem_tap
xmemory_dq dq_mem read_data vtt mem_driver
xmemory_dqs dqs_r_far read_strobe vtt mem_driver
xterm dqs_w_far vtt mem_term

* neighbouring bits
xnext1 dq neighbour1 vtt next_source
xnext2 dq neighbour2 vtt next_source

* 1 Tohm from every node to ground, as in the strobe deck, for the deskew's operating point
.option rshunt=1e12

* KLU ran the far-end-silent lane at tt in 350 s against 453 s, and the waves after 20 ns
* differed by 7 uV at most
.option klu
.tran 5p {tstop} 0 {tmax}
.save v(xdut.xrx.outp) v(xdut.xrx.outn) v(xdut.cke) v(xdut.cko) v(ck4) v(q3) v(q2) v(q1) v(q0)
+ v(fwd) v(dqs_w_far) v(vtt) v(dq) i(vsupply)
.control
run
set wr_singlescale
set wr_vecnames
wrdata lane.txt v(xdut.xrx.outp) v(xdut.xrx.outn) v(xdut.cke) v(xdut.cko) v(ck4) v(q3) v(q2) v(q1) v(q0) v(fwd) v(dqs_w_far) v(vtt) v(dq) i(vsupply)
echo "lane_done = 1"
.endc
.end
