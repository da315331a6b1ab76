# mux4: selection in the latch version

## What failed

Two selection stages were tried before the present one, with the latches of the device-count rework in front of them.

A clocked inverter per bit (data device at the rail, then the two clocks of the window) moved the window start at d by up to 36 ps at tt, depending on the bits sent one word earlier. A variant that shared the pair clock device between two bits opened the d1 and d3 windows up to 50 ps later than the d0 and d2 windows.

Two series transmission gates per bit, 0.42 to 1.5 um wide, with one output inverter gave a mux node that rose in 280 to 530 ps (20 to 80 %) and edges of 70 to 110 ps at d.

## Cause

In the clocked inverter whose data device is off, the nodes between the series devices float and keep the charge of the last time the bit was selected. That charge is shared into mux when the window opens. In the shared variant, the second window of a pair opens with the shared node already at the mux level, so its shared device starts with little gate drive.

In the narrow transmission gates, the resistance of three series devices and the junctions of four bits on mux set the node time constant, and one inverter cannot sharpen such a slow edge for predrv.

## Fix

Each bit drives mux from its latch inverter (3 um n, 8 um p) through two series gates. The far gate (3 um n, 8 um p) is off the mux node and can be wide. The gate next to mux (2 um n, 5 um p) is smaller to keep mux light. The node between them is driven from the latch for 1 UI before the window opens. Three inverters follow mux. The mux node now rises in 145 ps and falls in 100 ps at tt, d switches in about 40 ps, and the window start spreads over 3.3 ps at tt and 8.9 ps at ss.
