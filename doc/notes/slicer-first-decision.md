# Slicer: the first decision after an operating point has its own offset

## What was seen
With the new trim search, sample 11 of the mismatch bench at ff ends at code 22, and the bisection of the residual reports 4.49 mV. At codes 20 to 24 of that sample, a decision made from the operating point at zero input is always a one, but the next 16 clocked decisions are all zeros at codes 20 to 22 and all ones at codes 23 and 24. The input at which the clocked decisions divide evenly is +0.13 mV at code 22, after ten clocks at either -20 mV or +20 mV (-0.45 mV with a 4 ns clock period), while a single decision from the operating point divides at -4.48 mV. The trim nodes do not move: tp - tn stays within 0.2 mV of its operating point over 33 ns of clocking (ff, schematic, sample 11's own deck with its control section replaced).

## Cause
The operating point with clk low leaves the output NOR latch at its metastable point (q at 0.92 V and qb at 0.86 V at ff) and the tail node at 0.97 V. In clocked operation q and qb are at the rails and the tail node starts each evaluation near 0.69 V. The first evaluation therefore starts from a state that the running slicer never has. Which of the two sets most of the 4.6 mV was not separated.

## Fix
The search drops the first decision of each step and takes the majority of the next 16, which is what the slicer does in use. The bisection of the residual still decides once from the operating point, so its figure contains this difference, 4.6 mV in the worst case seen. The row meets its limit with it. Measuring the residual on clocked decisions as well would report the offset that the running slicer has, and is left open.
