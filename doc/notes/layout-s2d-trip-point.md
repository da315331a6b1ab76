# Converter layout: trip point of the extracted inverters

## What failed
With the extracted converter in the front-end block deck and the stage and copy still schematics, the idle offset at the slicer input (fe_idle_offset_mv) moved from -0.5 mV to -5.8 mV at tt. The converter's own trip point, from bench/blocks/s2d_gain.sp at tt, is 900.0 mV in the schematic and 898.1 mV extracted.

## Cause
The schematic gives every device nrd and nrs of 0.29/W squares, and Magic writes none for a drawn device, so the extracted inverters have less source and drain resistance than the stage's and the copy's schematic units. With nrd and nrs taken out of the schematic netlist by hand, the gain deck gave the extracted trip point exactly (898.1 mV) and the same gain (1.57).

## Fix
None in this cell. The offset is within the slicer's ±96 mV trim. It should return to the schematic's figure once tia and tia_copy are extracted too, because their units then lose the same resistance. That has not been run yet.
