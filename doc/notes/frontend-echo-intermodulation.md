# Front end: echo and received signal mix in the converter

## What failed
With both drivers active at tt, the levels at the slicer input depend on the local bit. A received one reads 109 mV with a local one and 133 mV with a local zero, and a received zero reads -135 mV and -126 mV. At ss the splits are 5 mV and 25 mV. The eye at the block bench is still 232 mV high at tt and 222 mV at ss, with no channel. This is open.

## Cause
Inverter A sees the echo plus the received signal and inverter B the echo alone. The cubic term of the unit (2.6 % of the linear one at 150 mV) and its small square term leave products of echo and signal that don't cancel at the sum node. Calibration can't see them, because it runs with the far end silent.

## Options
- A longer converter unit (L 0.5 µm on both sides) cuts the cubic term to 0.7 %, but its trip point then parts from the stage's by 15 mV at ss and ff, which is about 50 mV of offset at the slicer.
- A lower Z_T reduces the mix with the square of the swing, and the signal only in proportion.
- Summing the two currents in a linear element before the shorted inverter would remove it, but that changes the converter.
