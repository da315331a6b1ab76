# Strobe shaper: delay of the gain stages

## What failed
A chain of four inverters after the coupling capacitors took 270 to 420 ps at tt from the delayed strobe's crossing to the crossing of out. Together with the plan's two RC sections at ωRC ≈ 0.55 (about 330 ps with a square drive), the path came to 0.6 to 0.75 UI before clkbuf and the slicer's aperture, against a total of 0.47 UI.

## Cause
The gate carries about ±90 mV at 500 MHz, so the first stages work as linear amplifiers. An inverter at its trip point has its pole at g_ds/C, and its delay for a slow input is about A0·C/g_m. A0 near 10 makes each early stage cost 100 to 150 ps.

## Fix
The second stage has a 20 kΩ shunt resistor, so that the three-unit first stage drives a low-impedance transimpedance node with a gain of about 4 and no slow pole. Behind the original RC sections the shaper took about 180 ps at tt. In the final path, with the real front end ahead of it, it takes 145 ps at tt, 180 ps at ss and 100 ps at ff, for 0.6 mW at tt.

That was still not enough once the real clock tree was in place, because clkbuf took 280 ps at tt. The RC sections were therefore cut to the smallest square MIM capacitors (9 fF) and 0.8 kΩ each (ωRC of 0.03 and 0.05), a lag of 8° at 500 MHz, so that the cell kept its place in the path until the clock tree was faster. The clock tree now takes about 110 ps at tt, and strobe_delay is one section of 2.5 kΩ on a MOS capacitor (strobe-sampling-point.md).
