# predrv: pulse widths of txdrv and echo_dac

The residual echo over the whole local UI (echo_residual_ui_mv) misses its 12 mV at every corner. Part of it was traced to a difference of pulse width between echo_dac's current and txdrv's pad current. predrv was resized so that both pulse widths agree within 2 ps, and the lane then gave a larger residual at every corner. The sizes of tx-predrv-crossing are kept, and this note records the attempt.

## Cause of the width difference

Each pair of predrv outputs drives PMOS switches in one driver and NMOS switches in the other. txdrv takes its PMOS source from pp and pn, while echo_dac takes its NMOS sink from the same pair (and the other way round for dp and dn). The source in txdrv carries the pad's ones, but the sink in echo_dac carries the replica's ones, so a pair that breaks before it makes gives the two drivers errors of opposite sign.

With the crossings at 0.84 to 0.99 V, the replica's pulse is 14.5, 20.5 and 8.2 ps longer than the pad's at tt, ss and ff. A higher crossing makes the difference larger, and a crossing near 0.7 V, where the PMOS pairs make before they break, removes it. Ideal ramps give the same result (second table below). Note that a crossing of about 1.1 V had first been expected to help. The ramp figures behind that estimate appear to be the ramp rows here with the 0.7 V and 1.1 V rows exchanged, and with the rising and falling columns taken on the echo's edge rather than the pad's.

## Attempt: crossings near 0.7 V

x1 and y1 were both given a low threshold (x1 n 1.10 um, p 1.80 um, y1 n 1.075 um, p 1.85 um, commit 3b70ca5). x rises early and falls late and y does the opposite, so every output rises late and falls early, and the crossings moved to 0.68 to 0.80 V at tt and 0.60 to 0.68 V at ff. x1 feeds dp and pp (txdrv's pad side) and y1 feeds dn and pn (echo_dac's output side). The sum of the two skews sets the difference of pulse widths (about 0.8 ps for each 0.01 um added to the n width with twice that taken from the p width, in either inverter), and x1 mostly sets txdrv's own width (about 1.2 ps for the same step). x1 was therefore skewed a little further than y1 to keep 1 UI of pad current for a 1 UI input. The sink tail of txdrv then dipped to 0.10 V on an edge (0.15 V before).

## How it was measured

A scratch bench drove mux4, predrv, txdrv and echo_dac with the txdrv block bench's words and levels, with the pad and the replica output each on a fixed source at VDD/2. Both currents were low-passed with a 30 ps time constant. Over the 64 PRBS7 bits from 64.5 ns, each pad crossing of the mid level between the settled one and zero was paired with the nearest opposite crossing of the replica. The tables give the replica minus the pad crossing, on a rising pad current (start of a one) and on a falling one, and their difference, which is the replica's pulse width minus the pad's. Echo codes 45, 42 and 50 were used at tt, ss and ff. The predrv variants ran as edited netlists in the run folder before the schematic was changed.

| tt, variant | dp/dn crossing, rising / falling | pp/pn crossing | replica minus pad, rising / falling | width difference |
|---|---|---|---|---|
| predrv at 5b4411f | 0.94 / 0.84 V | 0.99 / 0.89 V | -9.5 / +5.0 ps | +14.5 ps |
| every output gate 1.3 times wider | 1.02 / 0.92 V | 1.06 / 0.98 V | -11.7 / +8.7 ps | +20.4 ps |
| x1 sized as y1 (n 0.93, p 2.14 um) | 1.07 / 0.97 V | 1.13 / 1.05 V | -14.4 / +11.0 ps | +25.4 ps |
| output gate NMOS 0.7 times as wide | 1.11 / 1.01 V | 1.17 / 1.10 V | -20.5 / +16.5 ps | +36.9 ps |
| output gate NMOS 1.3, PMOS 0.8 times | 0.67 / 0.56 V | 0.69 / 0.55 V | +6.2 / -12.9 ps | -19.1 ps |
| y1 sized as x1 (n 1.07, p 1.86 um) | 0.80 / 0.72 V | 0.84 / 0.74 V | -3.9 / -0.9 ps | +3.0 ps |
| x1 n 1.10, p 1.80, y1 n 1.075, p 1.85 um | 0.77 / 0.68 V | 0.80 / 0.69 V | -2.6 / -2.7 ps | -0.1 ps |

The ideal ramps replace predrv by 40 ps ramps that all start from the same instant after each edge of d, with each rising output moved earlier and each falling one later to set the crossing.

| tt, ideal ramps | replica minus pad, rising / falling | width difference |
|---|---|---|
| both pairs at 0.9 V | -3.8 / +6.1 ps | +9.9 ps |
| both pairs at 1.1 V | -8.5 / +10.6 ps | +19.1 ps |
| both pairs at 0.7 V | +0.8 / +1.8 ps | +1.0 ps |
| dp and dn at 1.1 V, pp and pn at 0.7 V | -2.6 / +7.9 ps | +10.4 ps |

| Corner | Width difference at 5b4411f | at 3b70ca5 | Crossings at 3b70ca5 (dp/dn, pp/pn, rising / falling) |
|---|---|---|---|
| tt | +14.5 ps | -0.1 ps | 0.77 / 0.68 V, 0.80 / 0.69 V |
| ss | +20.5 ps | -0.6 ps | 0.80 / 0.72 V, 0.84 / 0.71 V |
| ff | +8.2 ps | -1.7 ps | 0.67 / 0.60 V, 0.68 / 0.64 V |

## txdrv block bench

`build/venv/bin/python bench/deck.py bench/blocks/txdrv.sp --corner CORNER --dir RUN` on the schematic at commit 3b70ca5. The tt column before is the same bench at 5b4411f. Every R1 figure was inside its row.

| Figure | tt before | tt | ss | ff |
|---|---|---|---|---|
| txdrv_one_width_ps | 999.2 | 999.3 | 1002.4 | 999.0 |
| txdrv_mean_ua | -60.5 | -67.0 | -48.4 | -81.2 |
| echo_dac_mean_ua | -4.5 | +0.4 | +3.9 | -3.2 |
| txdrv_idle_ua, echo_dac_idle_ua | 0.00 | 0.00 | 0.00 | 0.00 |
| echo_dac_skew_ps | -1.8 | -2.1 | -2.5 | -0.7 |
| tx_power_mw | 6.89 | 6.89 | 6.36 | 7.43 |

## Lane

`signoff sim signoff/halsum.toml lane --corner CORNER -j 1 --out RUN` on the schematic with the drawn tia, tia_copy and s2d. The column before is the same command at 5b4411f at tt (a copy of that tree in the run folder). The trained echo code was 46 at tt in both runs.

| Figure | tt at 5b4411f | tt at 3b70ca5 | ss at 3b70ca5 | ff at 3b70ca5 |
|---|---|---|---|---|
| echo_residual_ui_mv | 16.9 | 19.2 | 17.3 | 19.8 |
| echo_residual_mv | 6.3 | 6.4 | 9.9 | 3.9 |
| errors | 0 | 0 | 0 | 0 |
| eye_height_mv | 246.2 | 246.5 | 229.4 | 242.6 |
| write_eye_height_mv | 50.9 | 50.9 | 49.4 | 38.2 |
| write_sample_offset_ui | -0.007 | -0.006 | -0.013 | -0.011 |
| energy_pj_per_bit | 17.6 | 17.6 | 13.6 | 24.4 |
| echo code | 46 | 46 | 44 | 50 |

The slicer input of the far-end-silent run was fitted, at each of 64 phases of the UI from the pad crossing, on the local bits at lags 0 to 5 and on an edge term (the product of the present and the previous bit). At phase 4 (about 60 ps after the pad crossing), where the residual peaks, the fit gives these terms in mV.

| tt, phase 4 | present bit | previous bit | lags 2 to 5 together | edge term |
|---|---|---|---|---|
| 5b4411f | -4.9 | +4.6 | 3.8 | -4.6 |
| 3b70ca5 | -5.0 | +4.4 | 4.0 | +5.3 |

The edge term is the pulse-width difference seen through the receiver. Equal widths at the drivers moved it from -4.6 to +5.3 mV, so the receiver adds an edge term of its own of about the same size, and the smallest residual lies near a width difference of about +7 ps at tt rather than zero. At ss the edge term reached +8.7 mV. At ff it was +1.8 mV, but the delay term (present bit -4.9 mV, previous bit +6.0 mV) dominated. The delay term, a timing offset between echo and replica at the slicer, and the channel's own tail at lags 2 to 5 set about 13 mV at tt even with no edge term, which is above 12 mV.

## What is still open

No predrv change was found that meets 12 mV. An intermediate skew (x1 n 1.085 um, p 1.83 um, y1 n 1.005 um, p 1.99 um, chosen from the figures above) gives a width difference of +7.1 ps at tt and +3.3 ps at ff in the scratch bench. It was not run in the txdrv block bench or the lane. The delay term can be moved in predrv only by delaying y against x, which also moves the crossings in opposite directions on the two edges.

