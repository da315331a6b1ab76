# echo_dac: run-mode mean at ff

The echo_dac sink and source are binary arrays of narrow sub-units (nfet W 0.485 um, pfet W 1.10 um, L 0.5 um). The source bits take vbp from the bias cell. The sink bits take vbne, a local gate line set by a diode of four sink sub-units, which four source sub-units on vbp feed. Sink and source therefore carry the same current per bit at every corner, apart from the channel-length modulation of their different drain voltages. A 1 pF MIM capacitor holds vbne.

## What failed

The replica's run-mode mean on the 1010 pattern (echo_dac_mean_ua of the txdrv block bench) was -13.2, +1.2 and -32.6 uA at tt, ss and ff, against the limit of ±25 uA. At code 47 with the output on 200 ohm to VDD/2, the sink carried 496, 431 and 575 uA and the source 477, 449 and 513 uA.

## Cause

Both arrays were copied from the wide bias units (nfet W 4 um, pfet W 12 um). A narrow device does not keep its width ratio to a wide one over the process corners, because the kit moves the active-area edge of every device by a fixed amount (wint in the fet models, 45 nm of effective width between tt and ff). That is 10 % of a 0.485 um sub-unit and 1 % of a 4 um unit. The table gives the current of one sub-unit over the current of its bias unit, both at the diode's own drain voltage, from an operating-point deck with the bias cell.

| Corner | nfet sub-unit / vbn unit | pfet sub-unit / vbp unit |
|---|---|---|
| tt | 0.1090 | 0.1133 |
| ss | 0.0964 | 0.1078 |
| ff | 0.1247 | 0.1209 |
| ff devices at 27 °C and 1.8 V | 0.1249 | 0.1180 |

The nfet ratio moves about twice as far as the pfet ratio, and the process, not the temperature, moves it. At ff the sink therefore ran 12 % above the source. The bias cell's vbp carries 95.3 uA instead of 100 uA at tt (see tx-run-mean), which lowered the source by another 5 % at every corner.

## Fix

The sink no longer copies vbn. Its bias comes from the source sub-units through a diode of its own sub-units, so the narrow-width error is common to both arrays. The copy into the diode sits at 0.86 V across the pfets and 0.94 V across the nfet diode at tt, against 0.52 V and 0.64 V in the arrays, and the two channel-length errors nearly cancel. The source sub-unit was widened from 1.07 to 1.10 um, so that the code-47 current at tt stays where it was (echo_dac_w47_ua 487.6 uA against 486.7 uA), which keeps the full scale and the code step at tt.

vbn still enters the cell but is not used. The reference has four sub-units rather than one or two to keep its random mismatch small, which was not simulated. It draws 43, 40 and 46 uA at tt, ss and ff, and tx_power_mw rises by 0.09 mW, which puts the echo_dac at an estimated 1.45 mW against its 1.4 mW budget. The strobe's dummy echo_dac draws the same.

## Attempts

The first three rows ran on edited netlists in a run folder before the schematic was changed. The last row is the txdrv block bench on the schematic at commit a1a445d, run with `build/venv/bin/python bench/deck.py bench/blocks/txdrv.sp --corner CORNER --dir RUN --cells bias,mux4,predrv,txdrv,echo_dac --levels tx`.

| Reference | Source W | vbne cap | echo_dac_mean_ua tt | ss | ff | echo_dac_w47_ua tt |
|---|---|---|---|---|---|---|
| 2 sub-units | 1.07 um | 1 pF | -4.4 | | -6.6 | 477.9 |
| 2 sub-units | 1.11 um | 1 pF | -4.5 | | -6.7 | 490.8 |
| 4 sub-units | 1.10 um | none | | | -6.1 | |
| 4 sub-units | 1.10 um | 1 pF | -4.5 | -3.5 | -6.8 | 487.6 |

Without the capacitor, vbne moved 16 mV peak to peak on the 1010 pattern at ff, and 1.1 mV with it.

## Results

| Figure | tt before | tt now | ss before | ss now | ff before | ff now |
|---|---|---|---|---|---|---|
| echo_dac_mean_ua | -13.2 | -4.5 | +1.2 | -3.5 | -32.6 | -6.8 |
| echo_dac_w47_ua | 486.7 | 487.6 | 440.1 | 454.3 | 544.0 | 528.0 |
| echo_dac_skew_ps | -1.8 | -1.8 | -2.0 | -2.3 | -1.5 | -0.5 |
| txdrv_mean_ua | -60.5 | -60.5 | -44.8 | -44.8 | -73.3 | -73.2 |
| tx_power_mw | 6.81 | 6.89 | 6.26 | 6.36 | 7.37 | 7.44 |

The operating point at code 47 now gives 488 and 487 uA (sink, source) at tt, 450 and 458 uA at ss and 534 and 522 uA at ff. predrv and the steering pairs are unchanged, so the echo_dac keeps its timing against txdrv.

## Training on the model

The model bench was run at each corner on the same netlist (`signoff sim signoff/halsum.toml model --corner CORNER -j 1 --out RUN`, schematic). It takes its echo_dac figures from the same block bench, so they equal the last row of the attempts table.

| Corner | w trained | Model's best w | Offset codes (even, odd) | Calibration word clocks | Read errors | Eye height |
|---|---|---|---|---|---|---|
| tt | 46 | 45 | 3, 3 | 664 | 0 | 218.9 mV |
| ss | 43 | 42 | 9, 9 | 664 | 0 | 220.1 mV |
| ff | 50 | 50 | 4, 4 | 664 | 0 | 218.2 mV |

Before the change the logic trained w = 46, 44 and 49. The replica at code 47 is now 3 % larger at ss and 3 % smaller at ff, which moves the trained code by one step at each of those corners.
