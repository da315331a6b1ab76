* Receive data path
.subckt rx pad rep cke cko ck4ref rst os_e5 os_e4 os_e3 os_e2 os_e1 os_e0 os_o5 os_o4 os_o3 os_o2 os_o1 os_o0 q3 q2 q1 q0 ck4 vbn vbp vdd vss

* front end
xfrontend pad rep outp outn vbp vdd vss frontend

* slicers
xslicer_e outp outn cke os_e5 os_e4 os_e3 os_e2 os_e1 os_e0 de de_b vbn vdd vss slicer
xslicer_o outp outn cko os_o5 os_o4 os_o3 os_o2 os_o1 os_o0 do do_b vbn vdd vss slicer

* demux
* ckb takes cko, which is already the complement of ck4ref at matched delay.
xdemux de do ck4ref cko rst q3 q2 q1 q0 ck4 vdd vss demux
.ends
