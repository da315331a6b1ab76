# Demux: first word after reset

## What failed

The first dynamic version held ck4 low during reset, as the first cut did, and the slicer block bench gave demux_ok = 0 at every corner, although every word after the first was right.

## Cause

The bench checks eight words from the first rising edge of ck4. The q0 and q1 paths take the older pair through a latch that is open while ck4 is high and closes on the falling edge. With ck4 low during reset, that latch never opened, so the first word after reset carried q0 and q1 from the operating point. The first cut shifted the bits through flip-flops on ck, which ran during reset.

## Fix

rst now forces ck4 high. The NOR in the divider sits ahead of the master and the divider has three inversions from the NOR to ck4, so release stays synchronous and ck4 stops high during reset. The latch in front of q0 and q1 follows its input throughout reset, and the first falling edge after release captures a valid pair. demux_ok is 1 at tt, ss and ff, and runs with rst released at 4.1, 4.7, 5.1 and 5.4 ns at tt gave eight correct words from the first rising edge.
