# Flow: the lag search's agreement count missed setup

## What failed
The first run of the stock flow (`make -f flow/Makefile WORK=build/flow finish`, before the first flow commit) gave a worst setup slack of -1.94 ns at the slow corner after detailed placement, on clk_w's 16 ns period. Repair could not close it, and setup slack stayed near -2 ns during clock tree repair, when the run was stopped.

## Cause
The platform's adder map turns every addition into the kit's full-adder cells (fa_1, fa_2) before ABC sees the logic. The lag search counts 127 agreements in one word clock through a tree of 16-bit counts, and the map made it a ripple of 17 full adders from rx_q to agree_q, each about 1 ns at ss_100C_1v60. ABC can't restructure a hard adder cell.

## Fix
flow/config.mk sets `ADDER_MAP_FILE` empty, as the platform's own small designs do, so ABC maps the counts from gates. The synthesised cell count rose from 5,967 to 6,843, and the slow corner's setup slack after floorplan went from -1.42 ns to +0.32 ns. The RTL was not changed.
