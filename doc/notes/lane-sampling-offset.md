# Lane: sampling offsets taken against the eye's peak

## What failed

The lane measured the read and write sampling offsets against the phase of greatest eye height. On a flat-topped eye that phase can sit anywhere across the opening. The first lane printed 0.03 UI for the write strobe at tt, where folding the wave on the strobe gave 0.35 UI, and -0.31 UI for the read strobe at ff, where the crossings gave -0.13 UI.

## Cause

`eye()` returned the peak phase, and the lane took the eye centre as that phase.

## Fix

`measure.sampling_offset()` measures each instant from the middle of the eye's open region, wrapped to within half a UI, and raises on a closed eye or on an opening cut by the end of its interval. `measure.eye_gap()` gives the write eye at the memory's own sampling instants. Their tests use a lopsided eye whose peak sits 0.2 UI from the middle.

| Corner | sample_offset_ui (read) | write_sample_offset_ui |
|---|---|---|
| tt | -0.003 | -0.004 |
| ss | +0.157 | -0.016 |
| ff | -0.135 | -0.008 |

These come from `signoff sim signoff/halsum.toml lane` at each corner on the schematic, with the write strobe of write-strobe-path.md. The read figure is the cke and cko rising edges at the slicer clock pins, without the slicer's aperture, and misses 0.15 UI at ss (see strobe-sampling-point.md).
