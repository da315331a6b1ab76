# Slicer: trim search fails on one mismatch sample

## What failed
The signoff deck `bench/slicer_offset.sp` (successive approximation, one decision a step, then a bisection of the residual) was run on 16 fixed-seed mismatch samples at tt by `signoff sim signoff/halsum.toml slicer_offset --corner tt` (schematic). Fifteen samples trimmed to between 0.35 and 2.9 mV. Sample 7 stopped at code -1 with 14.2 mV left, against 8 mV.

## Cause
The offset of sample 7 was found at every code by bisection of the input, one decision from the operating point per trial, in the deck that signoff generated for sample 7 with only its control section replaced. The offset is taken as minus the input that balances the slicer, so a positive code gives a positive offset (tt, schematic, mV):

| Codes | +0 | +1 | +2 | +3 | +4 | +5 | +6 | +7 |
|---|---|---|---|---|---|---|---|---|
| -32 to -25 | -131.4 | -127.0 | -124.0 | -119.6 | -118.3 | -113.9 | -110.6 | -106.1 |
| -24 to -17 | -100.2 | -95.6 | -92.3 | -87.6 | -86.3 | -81.6 | -78.2 | -73.4 |
| -16 to -9 | -76.4 | -71.6 | -68.2 | -63.4 | -62.0 | -57.1 | -53.6 | -48.7 |
| -8 to -1 | -42.5 | -37.5 | -34.0 | -29.0 | -27.6 | -22.7 | -19.2 | -14.2 |
| 0 to 7 | 1.1 | 6.0 | 9.6 | 14.6 | 16.0 | 21.0 | 24.5 | 29.5 |
| 8 to 15 | 35.7 | 40.7 | 44.1 | 49.0 | 50.4 | 55.3 | 58.7 | 63.5 |
| 16 to 23 | 60.5 | 65.3 | 68.7 | 73.4 | 74.7 | 79.5 | 82.8 | 87.5 |
| 24 to 31 | 93.3 | 97.9 | 101.1 | 105.6 | 106.8 | 111.3 | 114.4 | 118.7 |

The mean step is 4.0 mV. The step from -1 to 0 is 15.2 mV (2.8 LSB too wide), and the steps from 15 to 16 and from -17 to -16 go backwards by 3.1 mV. The search worked as designed: successive approximation ends on the highest code whose decision is zero, so the residual can be as large as the step that contains the zero crossing. In sample 7 the crossing fell in the widest step, between -14.2 and +1.1 mV.

The steps are uneven because the DAC units were pfet_01v8 of W = 0.42 and L = 0.5 at 0.16 uA, in weak inversion (gm/Id of 15 at tt and 19 at ff). The kit's mismatch model gives a Vth sigma of 5.856 mV·um/sqrt(WL), which is 12.8 mV for that unit, or 19 % (tt) to 24 % (ff) of its current. The sign-bit step exchanges a group of 32 units against the 31 units of the lower bits, so its error has a sigma of sqrt(63) times the unit's, 1.5 LSB at tt. The step at bit 4 (16 against 15 units) has 1.1 LSB.

A mismatch sample reproduces outside signoff only with signoff's start-up settings (`set ngbehavior=hsa` among them). Without them the same deck draws different devices and sample 7 trims to 2 mV.

## Attempts
Each row is 16 samples at tt, schematic, by `signoff sim signoff/halsum.toml slicer_offset --corner tt -j 2`.

| Attempt | Change | Result |
|---|---|---|
| 1 | Search as the offset calibration does, with the majority of 16 clocked decisions a step, DAC unchanged | Failed. Sample 7 still ends at code -1 with 14.2 mV, and sample 11 moves from code 16 to 15 (4.8 mV). The search was not the cause. |
| 2 | DAC units and their diode 0.42/8 | All samples 2.5 mV or less, sample 7 at code 1 with 0.27 mV. The range fell to ±92.6 mV at ss and rose to ±103.5 mV at tt and ff (slicer-dac-unit-headroom.md) |
| 3 | DAC units and their diode 0.84/8, R2 and R3 cut from 29 to 27 kohm | Met at tt, ss and ff (below) |

## Fix
Every DAC unit (M43, M46, M49, M52, M55, M58, M61) and the 64-unit diode M27 is now 0.84/8. Each still carries 0.16 uA, now at gm/Id of 7 (ss) to 10 (ff), and the kit's model gives a Vth sigma of 2.3 mV, or 1.6 to 2.3 % of a unit's current. The sign-bit step then has a sigma of 0.13 to 0.18 LSB. The longer units deliver their full share of the reference current (the short ones lost about 4 % to channel-length modulation against their diode), so R2 and R3 were shortened to L = 3.72 (27 kohm) to keep the LSB. The DAC current and its topology are unchanged.

The deck now searches as the offset calibration does. Each of the six steps takes the majority of 16 clocked decisions at zero input, a tie of 8 ones counting as a zero, and the bisection of the residual follows as before.

Offset of sample 7 at every code after the fix (tt, schematic, same method, mV):

| Codes | +0 | +1 | +2 | +3 | +4 | +5 | +6 | +7 |
|---|---|---|---|---|---|---|---|---|
| -32 to -25 | -120.5 | -117.0 | -113.6 | -110.0 | -106.8 | -103.2 | -99.8 | -96.2 |
| -24 to -17 | -92.5 | -88.9 | -85.4 | -81.6 | -78.3 | -74.7 | -71.1 | -67.3 |
| -16 to -9 | -64.5 | -60.8 | -57.1 | -53.4 | -50.0 | -46.2 | -42.6 | -38.8 |
| -8 to -1 | -34.9 | -31.1 | -27.4 | -23.6 | -20.2 | -16.4 | -12.7 | -8.9 |
| 0 to 7 | -4.1 | -0.3 | 3.3 | 7.1 | 10.6 | 14.4 | 18.1 | 21.9 |
| 8 to 15 | 25.7 | 29.5 | 33.1 | 36.9 | 40.3 | 44.1 | 47.6 | 51.4 |
| 16 to 23 | 54.2 | 58.0 | 61.5 | 65.2 | 68.5 | 72.2 | 75.6 | 79.3 |
| 24 to 31 | 82.9 | 86.5 | 90.0 | 93.5 | 96.7 | 100.2 | 103.5 | 107.0 |

The transfer is monotonic, with steps from 2.9 to 4.8 mV about a mean of 3.6 mV (largest error 0.32 LSB, at the sign bit).

Trim code and residual of each sample with the new search, before (old DAC, old search) and after (`signoff sim signoff/halsum.toml slicer_offset --corner tt`, then ss and ff, `-j 2`, schematic), as code: mV:

| Sample | Before, tt | tt | ss | ff |
|---|---|---|---|---|
| 1 | 4: 2.93 | 3: 2.54 | 3: 2.62 | 4: 1.21 |
| 2 | 3: 0.59 | 1: 1.52 | 2: 0.43 | 1: 1.13 |
| 3 | 4: 2.54 | 5: 1.76 | 5: 2.85 | 5: 1.21 |
| 4 | -7: 0.35 | -7: 1.29 | -7: 0.51 | -7: 2.77 |
| 5 | -9: 0.74 | -10: 2.46 | -11: 2.15 | -9: 2.15 |
| 6 | 12: 0.51 | 12: 0.51 | 12: 2.23 | 12: 1.05 |
| 7 | -1: 14.18 | 1: 0.35 | 0: 3.01 | 1: 0.27 |
| 8 | 7: 2.46 | 7: 0.98 | 8: 0.20 | 7: 0.04 |
| 9 | -5: 0.66 | -5: 1.21 | -6: 0.90 | -4: 2.62 |
| 10 | 8: 0.35 | 7: 2.15 | 7: 1.52 | 8: 1.05 |
| 11 | 16: 0.51 | 19: 1.45 | 18: 0.98 | 22: 4.49 |
| 12 | -2: 2.77 | -3: 1.99 | -3: 1.37 | -3: 2.62 |
| 13 | 0: 1.37 | 0: 0.35 | 0: 0.20 | 0: 1.45 |
| 14 | -5: 0.98 | -5: 2.07 | -5: 2.54 | -5: 2.93 |
| 15 | -18: 1.05 | -18: 1.91 | -19: 1.60 | -17: 1.68 |
| 16 | 10: 0.98 | 9: 2.62 | 10: 2.62 | 9: 0.27 |
| Largest | 14.18 | 2.62 | 3.01 | 4.49 |

The 4.49 mV of sample 11 at ff is mostly the difference between the first decision after an operating point and a clocked one (slicer-first-decision.md).

Block bench (`bench/blocks/slicer.sp` through `bench/deck.py`, schematic, no mismatch):

| Corner | LSB before | LSB after | Range before | Range after | Clock to q after | Power after |
|---|---|---|---|---|---|---|
| tt | 3.25 mV | 3.21 mV | ±99.6 mV | ±99.2 mV | 285 ps | 0.079 mW |
| ss | 3.13 mV | 3.03 mV | ±96.1 mV | ±93.0 mV | 379 ps | 0.071 mW |
| ff | 3.18 mV | 3.18 mV | ±95.7 mV | ±97.3 mV | 212 ps | 0.089 mW |

Clock to q and power did not move by more than 1 ps and 0.001 mW at any corner.
