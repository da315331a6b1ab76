# Front end: stage swing with both drivers

The stage carries the local echo and the received signal at once, and its output must stay within 650 mV and close to a straight line over that swing. The front-end block deck sweeps a DC current at the pad from -(itx + irx) to +(itx + irx), which is ±3.26 mA with the deck's 2 mA and 1.26 mA peaks, so that the line takes its share as it does in operation. It prints the stage's output swing (stage_swing_mv), the largest deviation from the least-squares line through the stage output against the current into the stage, in percent of that swing (stage_linearity_pct), and the peak current that enters the stage (stage_input_ma). The settled levels of a DC sweep are the largest that the stage sees, because the pad capacitance only takes current away at the edges.

| Corner | Peak current into the stage (mA) | Swing (mV) | Deviation (% of swing) | Deviation over ±350 mV, tia_linearity_pct (%) |
|---|---|---|---|---|
| tt | 1.62 | 516 | 0.20 | 0.53 |
| ss | 1.38 | 491 | 1.12 | 3.48 |
| ff | 1.82 | 503 | 0.23 | 0.39 |

These are from commit 0729134, schematic, `bench/deck.py bench/blocks/frontend.sp --corner C`. Every corner stays under 650 mV. Over its own swing the stage is linear within 1.2 %. Over the full ±350 mV window of the architecture, the slow corner deviates by 3.48 %, which is taken to be the low-Vt PMOS leaving saturation on the high side at 1.71 V (frontend-input-resistance.md describes the same bend at tt); the bend itself was not traced device by device. In operation the slow corner's output reaches only ±245 mV, so that part of the window is not used, but the ±350 mV figure is not met at ss.
