# Strobe shaper: delay of the gain stages

## What failed
A chain of four inverters after the coupling capacitors took 270 to 420 ps at tt from the delayed strobe's crossing to the crossing of out. Together with the plan's two RC sections at ωRC ≈ 0.55 (about 330 ps with a square drive), the path came to about 0.75 UI before clkbuf and the slicer's aperture, against a total of 0.47 UI.

## Cause
The gate carries about ±90 mV at 500 MHz, so the first stages work as linear amplifiers. An inverter at its trip point has its pole at g_ds/C, and its delay for a slow input is about A0·C/g_m. A0 near 10 makes each early stage cost 100 to 150 ps.

## Fix
The second stage has a 20 kΩ shunt resistor, so that the three-unit first stage drives a low-impedance transimpedance node with a gain of about 4 and no slow pole. The shaper now takes about 180 ps at tt (130 ps at ff, 230 ps at ss) for 0.6 mW.

To keep the total near the plan's 0.47 UI, the RC sections were cut to ωRC ≈ 0.2 and 0.28. Their lag at 500 MHz is about 33° in all instead of 58°. The lag still moves with R and C by about ±22 % at ss and ff, so the corner spread of the path is set by the gates and the RC alike.
