# Slicer: trim search fails on one mismatch sample

## What failed
The signoff deck `bench/slicer_offset.sp` (successive approximation, one decision a step, then a bisection of the residual) was run on 16 fixed-seed mismatch samples at tt by `signoff sim signoff/halsum.toml slicer_offset --corner tt`. Fifteen samples trimmed to between 0.35 and 2.9 mV. Sample 7 stopped at code -1 with 14.2 mV left, against 8 mV.

## Cause
Not settled yet. Code -1 sits next to the sign-bit transition of the trim DAC (0 to -1 switches every bit), and a residual of more than four LSB at that code points to a DAC whose step across the sign bit is not monotonic once the 0.16 uA units mismatch, so the search is steered to the wrong side. The single decision a step is taken at zero input, so the latch's own memory of the previous decision also counts.

## Fix
Open. The row stays in signoff/pending with 14.2 mV as its best figure. The next attempt is to print the offset at every code of sample 7 to see the DAC's transfer, then to segment the sign bit or take the majority of several decisions a step, as the calibration logic does.
