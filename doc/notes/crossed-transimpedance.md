# Crossed corners: stage transimpedance below 135 ohm

## What failed
The review row r3_transimpedance asks for at least 135 Ω of stage transimpedance. The front-end block deck gives 119.8 Ω at ss_rc_low (ss devices, 1.71 V, 110 °C, res and cap low) and 131.3 Ω at ff_hot_low_vdd (ff devices, 1.71 V, 110 °C, res and cap low), against 155.4 Ω at tt. The figures are from `make crossed JOBS=1` at commit 3e9248c on the schematic netlists. The locked ff corner already gives 134.6 Ω, and that row is held at tt alone.

## Cause
For the shunt-feedback stage, R_in = R_F/(1+|A0|) and Z_T = R_F·|A0|/(1+|A0|), so R_in + Z_T is R_F and Z_T/R_in is |A0|. From the deck's own figures:

| Corner | R_in (Ω) | Z_T (Ω) | R_F (Ω) | \|A0\| |
|---|---|---|---|---|
| tt | 49.3 | 155.4 | 204.7 | 3.15 |
| ss (locked) | 64.6 | 175 | 240 | 2.71 |
| ss_rc_low | 61.0 | 119.8 | 180.8 | 1.96 |
| ff_hot_low_vdd | 52.3 | 131.3 | 183.6 | 2.51 |

At the locked ss corner the high res corner raises R_F and makes up for the inverters' low gain. With slow devices and low res together, both fall at once. Hot and low supply lower the gain of the ff inverters in the same way. The received swing at the followers falls from 255 mV at tt to 189 mV at ss_rc_low and 146 mV at ff_hot_low_vdd.

## Fix
None has been made, because the stage is outside this work. R_F can't simply be raised, because R_in at ss is already 64.6 Ω against 66 Ω. The stage needs more loop gain at slow, hot and low-supply corners. The lane was not run at these two crossings, so whether the eye still holds 50 mV there is not known.
