# Clock tree: duty cycle and skew

## What failed

The first clock tree used inverters with P/N = 2. From a 50 % input, cko rose 1046 ps after cke at tt instead of 1000 ps, so the odd slicer sampled 0.046 UI late. With P/N corrected, cko still lagged cke by 7 to 9 ps on both edges.

## Cause

With P/N = 2 the rising edges are slower than the falling ones, and the even branch (four inversions) and the odd branch (three inversions and a pass gate) collect different mixes of them. The remaining lag came from the always-on pass gate, which is slower than the inverter it stands beside. Making the pass gate wider loads node x and slows both branches, and it removed only 1 ps per step.

## Fix

Every inverter has P/N = 3.3, and the first even-branch inverter is narrowed to 0.5 um so that its delay matches the pass gate (1.0 um). The cko driver is a fifth wider than the cke driver because cko also carries the demux's ckb.

| Corner | cke rise to cko fall | cke fall to cko rise | cko rise after cke rise |
|---|---|---|---|
| tt | 0.4 ps | 1.5 ps | 1002 ps |
| ss | -1.3 ps | 2.6 ps | 975 ps |
| ff | 1.9 ps | -0.3 ps | 1016 ps |

These are schematic runs with both slicers and the demux as loads, a 500 ohm source and 50 ps input edges, with crossings taken at vdd/2 of each corner. The block bench, with PRBS data on the slicers, prints clkbuf_skew_ps of 0.15, 1.4 and 1.7 at tt, ss and ff. The spacing of the rising edges at ss and ff follows the P/N ratio and is left for a later pass.
