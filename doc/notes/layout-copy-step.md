# Layout: the copy's step after extraction

## What failed

With both blocks extracted, the replica step at the converter trails the echo step, and the R5 residual at tt rises from 0.11 % of the echo (schematic) to 0.53 %. The limit is 2.8 %, so the row still holds at tt, but the drawn blocks use up a fifth of the margin. The matched weight moves from 1.000 to 1.017.

| Corner | Schematic residual (%) | Extracted residual (%) | Schematic weight | Extracted weight |
|---|---|---|---|---|
| tt | 0.11 | 0.53 | 1.000 | 1.017 |
| ss | 2.70 | 3.31 | 0.886 | 0.903 |
| ff | 3.13 | 2.78 | 1.182 | 1.209 |

The tt figures come from bench/blocks/frontend.sp in `signoff sim signoff/halsum.toml model --corner tt -j 1` with and without `--schematic` (commit f358e99 plus the layout entries in signoff/halsum.toml). The ss and ff figures, and every experiment below, come from the R5 part of the same deck (the echo step, the replica step, the weight match and the residual) run alone in ngspice on the cells that those runs wrote, with the ss and ff model headers of signoff.

## Cause

The weight shift is not the layout's wiring. The schematic netlists with the kit symbol's nrd and nrs removed give 1.016 and a residual of 0.13 %, because the drawn devices carry no source and drain resistance (layout-stage-input-resistance.md).

The shape difference is wiring that the schematic pad side never saw. Per slice of ten units, the stage and the copy carry the same extracted wiring on in and out within 1 fF, except that the copy's input has 3.2 fF more to vss (1.4 fF of fringe between the plates of CP, 1.0 fF under the pads of RS, and the bus and drops to them). The reference node ref, which the schematic counted only by its devices, carries 21 fF of wiring from its 17 units. Both slow the copy. The experiments on the extracted netlists at tt:

| Change to the extracted copy | Residual (%) |
|---|---|
| none | 0.53 |
| 1 fF more on out | 0.77 |
| 3 fF more on in | 0.71 |
| 3 fF less on in | 0.36 |
| all wiring on in removed | 0.14 |
| all wiring on ref removed | 0.60, with the opposite sign |
| CP 3.2 x 3.2 um | 0.30 |
| CP 3.0 x 3.0 um | 0.19 (ss 2.80, ff 3.11) |
| CP 2.8 x 2.8 um | 0.15 |

## Fix

The wiring of the copy's pad side can't be drawn much smaller, because most of it is the units of the reference and the plates of CP. CP was sized for the schematic pad side ("less the 60 fF the reference adds through RS"), and the extracted parasitics belong in that sum. A CP of about 3.0 x 3.0 um (from 3.5 x 3.5 um) restores 0.19 % at tt, and it is the pad side's owner's change to make in cells/tia_copy.sch and `pad_cap_w`, `pad_cap_l` in layout/tia_copy.tcl. It is not made here. Note that any change that speeds the copy trades ss against ff: with CP at 3.0 um the residual is 2.80 % at ss and 3.11 % at ff, against 3.31 % and 2.78 % as drawn, and with all wiring on ref removed it is 2.21 % and 3.68 %. The spread at ss and ff comes from the reference's 1/g_m against the fixed 50 ohm line (frontend-copy-pad-side.md), which layout can't mend.

## Lane at tt

The lane at tt on the extracted stage and copy (`signoff sim signoff/halsum.toml lane --corner tt -j 1`, commit 19a4838, every other block schematic) trained to w 46, os_e 2 and os_o 3 on the model and gave 0 errors in 142 read and 149 write bits, 4.6 mV of residual echo at the sampling instant and 16.7 mV over the whole local UI. The schematic lane on the same sources (`--schematic`, commit f61f277) trained to w 46, os_e 4 and os_o 4 and gave 0 errors, 7.4 mV and 16.1 mV, with an eye 228 mV high against 236 mV extracted. The lane was not run at ss or ff.
