# Layout: stage input resistance at ff after extraction

## What failed

The drawn stage gives R_in of 37.5 Ω at ff, under the 38 Ω limit, though its schematic gives 39.0 Ω. DRC and LVS are clean, so the block does not sign off on this row alone (`signoff run signoff/tia.toml`, commit f358e99, extracted).

| Corner | Schematic R_in (Ω) | Extracted R_in (Ω) | Schematic Z_T (Ω) | Extracted Z_T (Ω) |
|---|---|---|---|---|
| tt | 49.3 | 47.8 | 155.5 | 157.0 |
| ss | 64.7 | 63.1 | 174.4 | 176.1 |
| ff | 39.0 | 37.5 | 134.5 | 136.0 |

Runs: `signoff sim signoff/tia.toml stage --corner C` with and without `--schematic`, deck bench/blocks/tia_stage.sp, commit f358e99.

## Cause

The schematic's devices carry the kit symbol's source and drain series resistance (`nrd = nrs = 0.29/W`). Magic writes no nrd or nrs for the drawn devices, so the extracted inverter has about 3 % more g_m and |A0|, and R_in = R_F/(1+|A0|) falls by the same share. The wiring is not the cause. The schematic netlist with nrd and nrs removed, run in the ff deck of the same bench, gives 37.52 Ω and 135.9 Ω, the extracted figures to the last digit.

## Options

R_in follows 1/g_m, so R_F moves it only weakly. The extracted stage was run with longer R_F units drawn in the layout alone. These layouts were not committed, and because LVS does not compare resistor values they were not held against a matching schematic:

| R_F unit L (µm) | tt R_in (Ω) | ss R_in (Ω) | ff R_in (Ω) | tt Z_T (Ω) |
|---|---|---|---|---|
| 2.35 | 47.8 | 63.1 | 37.5 | 157.0 |
| 2.42 | | 63.4 | 37.8 | |
| 2.46 | | 63.5 | 37.9 | |
| 2.60 | 48.7 | 64.1 | 38.4 | 170.5 |

An R_F unit of about 2.6 µm centres the extracted stage in its window (38.4 to 64.1 Ω), at the cost of 9 % more Z_T and stage swing at tt, which the stage's linearity row must then confirm. R_F is sized in cells/tia.sch and cells/tia_copy.sch and drawn from `rf_l` in layout/tia_unit.tcl, so the change is one line in each. It is not made here, and the row stays unmet.
