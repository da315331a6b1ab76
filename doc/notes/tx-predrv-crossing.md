# predrv: skewed crossings and the source tail

## What failed

The first predrv made dp and pp from NAND and NOR gates with an inverter after each. The pp and pn pair crossed about 40 ps apart, with both PMOS steering switches nearly off in between. The source tail rose from 1.25 V to 1.7 V and dumped its charge into the pad as a 3.4 mA spike on every rising edge.

## Cause

Two things add up. The outputs came from different gate types, so their edges did not line up. And at a crossing near VDD/2 the PMOS pair needs about 0.7 V of gate drive at 1 mA each, so the tail must rise even with perfect alignment. The NMOS pair has the mirror image, and its tail dips to about 0.2 V. The crossing stays near VDD/2 on purpose, because echo_dac drives its NMOS pair from pp and pn and its PMOS pair from dp and dn, and a crossing moved to suit one device type would hurt the other.

## Fix

Every output is now one gate: dp and pn are NOR gates, dn and pp are NAND gates. Each crossing pair therefore has one series stack rising against one series stack falling. The splitter matches an inverter (y0) with an always-on gate (x0), and two buffers on each side drive the output gates. The crossings of dp and dn sit at 0.83 to 0.87 V and those of pp and pn at 0.87 to 0.91 V at tt. The source tail now peaks at 1.53 V and the pad spikes reach 2.7 mA and -2.5 mA. They carry little net charge.

The txdrv shortens a one at the pad by about 12 ps. x1 and y1 are skewed (x1 n 1.07 um, p 1.86 um, y1 the opposite), so a one starts early and ends late. A 1 UI input then gives 999 ps of positive pad current at tt, 1007 ps at ss and 1000 ps at ff. The skew is sensitive: 0.3 instead of 0.07 gave 1038 ps. The strobe path shares the predrv, so its duty cycle is set by the same skew.

These crossings give echo_dac pulses 8 to 20 ps longer than txdrv's. Moving every crossing to about 0.7 V removes that difference but raises the residual echo over the UI in the lane, so the sizes above are kept (see tx-predrv-pulse-width).
