# Front end: input resistance over the corners

## What failed
The first stage used a standard-Vt NMOS (L 0.15 µm) under a low-Vt PMOS (L 0.35 µm), 36 units and 200 Ω of R_F. A SPICE prototype of those devices gave R_in of 53 Ω at tt, 70 Ω at ss and 41 Ω at ff, so the slow corner was outside 38 to 66 Ω. The output also compressed on the high side, with 3.3 % deviation from a straight line over ±350 mV at tt.

## Cause
With a loop gain near 3, R_in = R_F/(1+|A|) follows 1/g_m, and the inverter's current at its own trip point moves by a factor of 2 between ss (1.71 V, 110 °C) and ff (1.89 V, -40 °C). The short low-Vt PMOS leaves saturation once the output rises 300 mV above the trip point.

## Fix
Every inverter of the front end is now one low-Vt pair: nfet_01v8_lvt W 1 µm L 0.15 µm and pfet_01v8_lvt W 3.76 µm L 0.42 µm. tia has 40 of them (2.86 mA at tt) with R_F of 205 Ω. The block deck gives R_in of 49.3, 64.6 and 38.8 Ω at tt, ss and ff (schematic), so the margin is about 2 % at each end. The spread is set by g_m, so it can't be narrowed by R_F. The deviation over ±350 mV is 0.55 % at tt.

## Transimpedance at ff
With R_F at 205 Ω, Z_T at ff was 134.6 Ω against the 135 Ω that the eye budget allows. A sweep of the stage alone at 1 MHz showed that R_in hardly follows R_F: each 0.15 µm of R_F length adds about 8 Ω of Z_T but only 0.5 Ω of R_in, because R_in is set by g_m. More units lower R_in at ff below 38 Ω, so the count stays at 40. R_F is now four res_high_po units of W 1.41 µm and L 2.45 µm (843 Ω each, 211 Ω in all). The block deck gives the figures below (commit 0729134, schematic, `bench/deck.py bench/blocks/frontend.sp --corner C`).

| Corner | R_in (Ω) | Z_T (Ω) |
|---|---|---|
| tt | 49.7 | 160.8 |
| ss | 65.1 | 181.0 |
| ff | 39.2 | 139.1 |

The slow corner's R_in keeps 0.9 Ω to the 66 Ω limit, so any further lengthening of R_F must be checked there first.
