# Flow: reset release into the serial clock

## What failed
The first SDC put rst_ni with the other controller inputs, 4.8 ns after clk_w. The floorplan's timing then showed a recovery slack of -0.93 ns at u_rst_q (the ck_q reset synchroniser) and -0.73 ns on the bounded path into u_rst_ck4.

## Cause
clk_w and ck_q share rising edges, so release from a clk_w edge is checked at the next ck_q edge, 4 ns later. An input delay of 4.8 ns can't meet that at any corner. The path into ck4 is bounded to one ck4 period, 4 ns, and failed for the same reason.

## Fix
rst_ni has its own input delay of 0.2 to 1.0 ns, on the assumption that it comes from a reset register on clk_w beside the slice. After routing (`make -f flow/Makefile WORK=build/flow finish` on commit 677f209) the recovery slack into u_rst_q is 0.65 ns and the bounded path into u_rst_ck4 has 1.53 ns, both at the slow corner. If the controller's reset can't be placed that close, its release must be retimed on clk_w before it reaches the slice.
