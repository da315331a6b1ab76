# Slicer: long DAC units ran out of headroom at ss

## What failed
With the trim DAC's units and their diode at pfet_01v8 0.42/8, the block bench (`bench/blocks/slicer.sp` through `bench/deck.py`, schematic) gave an LSB of 3.35, 3.08 and 3.43 mV and a range of ±103.5, ±92.6 and ±103.5 mV at tt, ss and ff, against 3.25 mV and ±99.6 mV at tt with the old units. The 16 mismatch samples trimmed to 2.5 mV or less at tt, so the matching was right but the spread over corners had grown.

## Cause
A 0.42/8 unit needs an overdrive of about 0.35 V at 0.16 uA (gm/Id of 5.2 at ss). At code 31 the DAC puts 63 units into R2, and tp rises to about 1.4 V, which at 1.71 V leaves the units steered there only just saturated. An operating-point sweep of one unit against its 64-unit diode at ss showed 3.0 % less current at a drain of 1.41 V than at 1.26 V, so the range shrank at ss. At tt and ff the long units carried about 4 % more than the old 0.42/0.5 units, which had lost that much to channel-length modulation against their diode, so the range grew there.

## Fix
The units and the diode are 0.84/8. Twice the width lowers the overdrive (gm/Id of 7.1 at ss) for the same matching (1.6 % a unit at ss), and the same sweep loses 1.0 % at 1.41 V. R2 and R3 were shortened from L = 3.9 to 3.72 (29 to 27 kohm) to take the extra 4 % out of the LSB. The block bench now gives 3.21, 3.03 and 3.18 mV and ±99.2, ±93.0 and ±97.3 mV at tt, ss and ff.
