# Front end: echo bump in the converter

## What failed
With the standard-Vt NMOS unit, the echo and replica step responses at the s2d output differed by 6.4 % of the echo step at tt, although the two stage outputs agreed within 1.6 %. The difference was one bump of 30 mV during each local edge, gone 300 ps later (SPICE prototype, the R5 bench of the block deck).

## Cause
Inverters A and B see the echo with opposite signs, ±150 mV each. The unit's current had an even-order term of 11.5 % of the linear one at 150 mV, because its NMOS and PMOS differ. That term is the same before and after an edge and cancels in the settled sum, but it collapses while both inputs cross the trip point together.

## Fix
The unit is a low-Vt pair on both sides, whose even-order term is 0.3 % at 150 mV. The same unit serves tia, tia_copy and s2d, so the trip points still track. echo_replica_diff_pct is now 0.11 % at tt (schematic, block deck).
