# Strobe shaper: self-bias moved the crossings

## What failed
The first clk_shaper biased each AC-coupled input inverter with a 300 kΩ feedback resistor from its output to its gate. With the bench strobe at the follower outputs (500 MHz, ±120 mV, 100 ps edges, 300 Ω source), out was high for 63 % of the period at tt and 78 % at ss.

## Cause
The gate node connects only to the coupling capacitor and the feedback resistor, so no average current flows in the resistor and the gate's mean equals the mean of the first stage's output. That stage clips unevenly (0.57 V to 1.01 V around a 0.87 V trip point), so its output mean sits below the trip point and pulls the gate's mean with it. The gate then crosses the trip point away from the signal's own mean.

## Fix
A shorted unit inverter (the replica) sets a trip-point node, decoupled by 50 fF, and each gate is tied to it through a 10 kΩ resistor. The gate's mean is now the replica's trip point whatever the later stages do. Across tt, ss and ff the duty cycle of out is 49.9 % to 50.5 % on the same bench, with or without 30 mV of offset at the inputs.

The coupling corner (10 kΩ with 200 fF, about 80 MHz) was first set by a 300 kΩ resistor. Its 60 ns time constant left the gate's mean off by half the swing for the first 100 ns after the strobe started, and at ss the outputs did not toggle at all in a 40 ns run. At 10 kΩ the coupling costs a 9° lead at 500 MHz. When the strobe starts from a static level, as in the lane, out starts to toggle 4 ns after the first edge, and its duty cycle is within 2 % of its final value 18 ns after the first edge and within 1 % after 22 ns (tt). Part of that tail is the channel and front end settling to their own mean.
