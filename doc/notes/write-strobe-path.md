# Write strobe: DQS_W not centred on the write data

## What failed

The first lane drove DQS_W from ck_h through predrv and txdrv alone. With the forward wave at the memory's tap folded on the received DQS_W crossings, the write-data crossings fell 0.15, 0.27 and 0.06 UI after the strobe crossings at tt, ss and ff, where they belong 0.5 UI away. At ff the gap between the lowest one and the highest zero at the memory's sampling instants was about 3 mV.

## Cause

DQ passes mux4, predrv and txdrv, and DQS_W passed only predrv and txdrv. mux4 adds about 340 ps at tt, 440 ps at ss and 270 ps at ff from its clock edge to d, and the ck_h phase set by hand at tt could not follow that spread over the corners.

## Fix

DQS_W now passes a copy of mux4's selection gates and output buffer (strobe_mux), then predrv and txdrv, and its predrv drives a copy of echo_dac at code zero as the load that DQ's predrv sees. strobe_mux sends 1010 on two half-rate phases from the bench, ck_h and ck_hb (ck_h one UI later), which the lane places half a UI after the quarter-rate edges.

| strobe_mux branch | Near gate open | Far gate | Role |
|---|---|---|---|
| a | ck_h high | always on | drives the one |
| b | ck_hb high | always on | drives the zero |
| c | ck_h high | on while ck_hb is high | the zero before a one, hanging on mux |
| d | ck_hb high | on while ck_h is high | the one before a zero, hanging on mux |

In mux4 the near gate of the previous bit stays open through the next window while its far gate is closed. Branches c and d reproduce that node on mux, so the mux node carries the same capacitance and charge at each switch. Every device keeps mux4's size (latch inverter 3/8 um, far gate 3/8 um, near gate 2/5 um, and the buffer).

A one-off deck, not kept in the project, drove tx and strobe_tx into 50 ohm, 50 ohm and 200 fF each (schematic, 1010 on DQ, bench clocks as in the lane). It put the DQS_W pad-current crossings 0.504 UI after the DQ crossings at tt, ss and ff. Without the echo_dac copy they came 4 to 6 ps earlier, and with the copy at code 47 instead of zero they moved by less than 1 ps.

Result from `signoff sim signoff/halsum.toml lane --corner tt` (and ss, ff), schematic:

| Corner | write_sample_offset_ui | write_eye_height_mv | write_eye_width_ui | errors |
|---|---|---|---|---|
| tt | -0.004 | 49.6 | 0.93 | 0 |
| ss | -0.016 | 47.9 | 0.90 | 0 |
| ff | -0.008 | 40.4 | 0.88 | 0 |

The first attempt met the 0.15 UI at every corner. Energy per bit at tt rose from 16.6 to 16.8 pJ.
