# Crossed corners: read strobe late at cold slow devices, read errors in the lane

## What failed
The review row r7_sampling_point holds cke at the slicer clock pin within ±0.15 UI of the data eye centre on the strobe block bench. It lands at +0.41 UI at ss_cold (ss devices, 1.71 V, -40 °C, res and cap high) and +0.16 UI at ss_rc_low (ss devices, 1.71 V, 110 °C, res and cap low), from `make crossed JOBS=1` at commit 3e9248c on the schematic netlists. The locked ss corner gives +0.19 UI and is already listed in `signoff/pending` (strobe_sampling_corners).

The whole lane at ss_cold (`make crossed CROSSED_CORNERS=ss_cold CROSSED_LANE=ss_cold JOBS=2` at commit dcf93ae, schematic) then reads 15 of 142 read bits wrong, with the codes that the logic found on the model (w 42, os_e 14, os_o 14). The write direction has no errors. The read sampling edges lie +0.41 UI from the middle of the read eye's open region, and the eye itself is 203 mV high and 0.88 UI wide, so the slicers sample in the data transitions of an open eye.

## Cause
The delay from the strobe follower to cke (strobe_delay, clk_shaper and clkbuf) is 0.47 UI at tt and 0.89 UI at ss_cold. It is made almost entirely of gates (see strobe-sampling-point.md, which gives 0.62 UI at the locked ss corner). ss_cold differs from that corner only in temperature, so at 1.71 V the ss devices are slower cold than hot. The higher threshold at -40 °C costs more overdrive than the higher mobility gives back. The strobe path draws 0.48 mW at ss_cold against 0.96 mW at tt, and the strobe receiver as a whole 3.95 mW against 10.5 mW. The data path has no matching delay, so the sampling instant follows the whole change.

| Crossing | Follower to cke (UI) | cke against the eye centre (UI) |
|---|---|---|
| tt | 0.47 | +0.02 |
| ss_cold | 0.89 | +0.41 |
| ss_rc_low | 0.60 | +0.16 |
| ff_rc_high | 0.39 | -0.08 |

The locked ss corner is therefore not the latest strobe. From ff_rc_high to ss_cold the sampling point spans 0.49 UI on the block bench, more than the 0.30 UI window of ±0.15 UI.

## Fix
None has been made, because the strobe path is outside this work. No fixed delay fits a spread of 0.49 UI. The path needs either far less gate delay after the front end or a trained sampling phase (the centring step that comes with the byte lane's per-bit deskew). Until then the PRBS rows can't hold at ss_cold.
