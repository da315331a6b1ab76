# Front end: pad side of the copy

The copy's input sees a quarter-scale pad side: RS (62 Ω of res_generic_po) in series with the reference's shorted inverter (10 units, 138 Ω at tt), so that the two make 200 Ω at tt. No capacitor is placed at the input. echo_dac's own output capacitance is a quarter of txdrv's, and the reference adds its gate and drain capacitance through RS, so together they stand for a quarter of the pad's 200 fF and the driver.

## What failed first
With a 200 Ω resistor to a shorted inverter of 7 units, the copy's input responded 4.5 ps later than the pad, and the echo and replica differed by 5.7 % at the stage outputs (SPICE prototype at tt). Making up the resistance with many parallel poly units made the copy slower still.

The shorted inverter is no AC ground. Its 1/g_m of about 160 Ω adds to the resistor, and its gate and drain capacitance appears at the input through the resistor as 45 to 60 fF. A poly resistor of many units adds its own substrate capacitance. The first fix was 28 Ω of res_generic_po with an 8-unit reference, and a 25 fF MIM capacitor at the input.

## Copy too slow in the lane
The block deck stood for txdrv with an ideal 150 fF at the pad and had nothing at the copy's input, while the lane puts echo_dac there. The 25 fF MIM therefore counted the driver's quarter a second time. In a scratch bench of the lane's transmit path, channel and front end at tt, with the copy fed an exact quarter of txdrv's pad current, the copy's output crossed 2.7 ps after the stage's on both edges. Without the MIM it crossed 0.8 ps after, and the residual over the whole UI at the slicer input fell from 16.5 to 9.5 mV in that bench. A small-signal comparison of the two paths in the same set-up put the copy's phase within 0.7° of the stage's at 1.5 GHz at every corner without the MIM, and 2.9° behind at ss with it.

The block deck now loads each pad with an idle txdrv and each copy input with an idle echo_dac, in place of the ideal capacitor, so that both paths carry their real driver capacitance.

## Weight and speed at the corners
The reference's resistance moves with g_m while the line stays at 50 Ω, so the weight that matches the settled steps is 0.89 at ss and 1.16 at ff. The poly resistors of the kit move by about 20 % at the corners, which is less than 1/g_m but in the same direction, so no split between RS and the reference keeps 200 Ω. With RS at 200 Ω of ideal resistance the copy still led the stage by 11 mV at ss and 24 mV at ff (largest difference of the settled-matched steps at the slicer input, block deck), so about half of the spread between the corners comes from the stage and copy themselves. A larger reference makes the copy faster at every corner without narrowing that spread, so the reference is sized to split the error between ss and ff.

Each row below is the block deck's `echo_replica_diff_pct` on the schematic, with the stage's R_F at L 2.45 µm and idle drivers as loads. The last line is commit 0729134; the others are substitutions of the copy's netlist in a scratch run of the same deck.

| Copy pad side | tt | ss | ff |
|---|---|---|---|
| 8 and 9 units, RS 28 Ω, 25 fF MIM, R_F at L 2.35 µm (before) | | 5.22 | 0.60 |
| 8 and 9 units, RS 28 Ω, no MIM | 0.92 | 3.11 | 1.80 |
| 12 and 13 units, RS 85 Ω, no MIM | | 1.26 | 3.14 |
| 16 and 18 units, RS 114 Ω, no MIM | | 0.61 | 3.76 |
| ideal 200 Ω to a buffered reference, no MIM | | 2.29 | 5.07 |
| 10 and 11 units, RS 62 Ω, no MIM | 0.16 | 2.00 | 2.62 |

The limit is 2.8 %. The old bench, with ideal capacitors for the drivers and the 25 fF MIM, gave 0.11, 2.67 and 3.04 %.
