# Front end: offset from the line's termination voltage

## What failed
With the copy's pad side on a shorted inverter, both drivers idle, the follower outputs differed by -91 mV at ss. The slicer's trim reaches ±96 mV.

## Cause
The line ends at VDD/2, but the stage rests at its trip point, which is 40 mV above VDD/2 at ss and 33 mV below it at ff. A DC current of (VDD/2 - trip)/(50 Ω + R_in) then flows into the stage and shifts its output by that current times Z_T. The copy rests exactly at its trip point, so nothing cancels the shift in s2d.

## Fix
The copy's reference is 2·trip - VDD/2. An inverter of 9 units, driven from a VDD/2 divider of two 40 kΩ res_xhigh_po, works into the shorted inverter of 8 units, with a gain of about 1. The copy then carries the same DC shift with the opposite sign, and it cancels at the sum node. With the drivers idle the offset is -0.5, -14.8 and -7.6 mV at tt, ss and ff (schematic, operating point). The copy draws 1.95 mA instead of 1.4 mA.

The gate-drain capacitance of the 9-unit inverter kicked the divider node by 2.5 mV on each edge, and with about 2 ns to recover this left a 3.4 mV tail at the s2d output. Two 300 fF MIM capacitors, from the divider node to vdd and to vss, bring the residual to 0.11 % at tt.
