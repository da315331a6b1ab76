# Crossed corners: the lane at ss_cold after the repairs

## What failed
After the shorter strobe path (strobe-sampling-point.md) and the front-end repairs, the whole lane at ss devices, 1.71 V and -40 °C made 26 read errors in 142 bits, with no write errors (`make crossed CROSSED_CORNERS=ss_cold CROSSED_LANE=ss_cold JOBS=2`, commit 9d522ca, drawn blocks from their reduced extraction). The codes that the logic found on the model were w 41 and trims 19 and 18.

| Figure | ss_cold | Limit |
|---|---|---|
| read sampling edges against the middle of the read eye (lane) | +0.425 UI | ±0.15 UI |
| cke against the data eye centre (strobe block bench) | +0.148 UI | ±0.15 UI |
| copy step against echo step (r5) | 6.06 % | 2.8 % |
| residual echo at the sampling instant | 18.3 mV | 12 mV |
| residual echo over the whole UI | 19.2 mV | 12 mV |
| eye height and width | 221 mV, 0.87 UI | |

## Cause
Not found. The lane samples 0.27 UI later than the strobe block bench predicts at this crossing, while the two agree within 0.02 UI at tt, ss and ff, so something in the lane's read path grows at cold slow devices that the block bench does not carry. The copy's step also parts from the echo's, as in the first crossed run (crossed-replica-step.md).

## Fix
None in this release. The crossing stays in `signoff/pending` as `crossed_ss_cold`.
