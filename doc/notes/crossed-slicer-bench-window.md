# Crossed corners: demux check out of its window at ss_cold

## What failed
At ss devices, 1.71 V and -40 °C, the slicer block deck failed its demux check (`meas tran r0 find v(q0) at=38.67 ns failed`), so the model bench stopped there and the lane at that crossing had no codes (`make crossed CROSSED_LANE=ss_cold`, commit d9bc3b9).

## Cause
The deck reads eight demux words from the first rising edge of ck4, in the middle of each 4 ns word, which needs 30 ns after that edge. The transient ran to 37 ns. At ss_cold the divider's first rising edge came at 8.67 ns, so the last word fell 1.7 ns past the end of the run. The demux was not shown to fail there. The bench's window was too short for a slow first edge.

## Fix
The transient runs to 41 ns, which leaves eight words for a first ck4 edge up to 11 ns, past the latest first edge seen at any corner or crossing. The data pattern runs to 48 ns, so no stimulus changed.
