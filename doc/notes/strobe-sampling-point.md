# Strobe path: sampling point at the slow corner

## What failed
The read strobe path must place the rising edge of cke at the centre of the data eye at the slicer input, within ±0.15 UI at ss and ff. On the strobe block bench (schematic, real front ends, clkbuf, slicers and demux, DQ and DQS_R launched edge-aligned through the channel), the edge at the slicer clock pin lands at +0.017 UI at tt, +0.188 UI at ss and -0.122 UI at ff. The slicer samples after its clock edge, by 46 ps at tt, 52 ps at ss and 35 ps at ff (a ±20 mV step at the inputs, swept against the clock edge in 8 ps steps), so the sampling instant is at +0.06, +0.24 and -0.09 UI. The slow corner misses by 0.09 UI.

## Cause
The delay past the front end is almost all gates, and every part of it grows by about a third at ss.

| Part (ps) | tt | ss | ff |
|---|---|---|---|
| strobe_delay, follower crossing to delayed crossing | 46 | 56 | 37 |
| clk_shaper, delayed crossing to out | 145 | 180 | 100 |
| clkbuf, out to cke | 280 | 381 | 212 |
| total (strobe_delay_ui) | 471 | 617 | 349 |
| slicer, cke to sampling instant | 46 | 52 | 35 |

The plan put two RC sections of 29° each (about 0.3 UI) into this path on the premise that the gates after them take about 0.15 UI. The shaper and clkbuf take 0.43 UI at tt, so the RC lag was cut to 8° and the sampling instant is still 0.06 UI late at tt. From ss to ff the sampling instant moves by 0.33 UI, more than the 0.30 UI window, so no choice of the fixed delay puts both corners inside ±0.15 UI. The clock tree alone accounts for 0.17 UI of that spread.

## Fix
Not fixed in this cut. Both corners fit only if the spread from ss to ff drops below 0.30 UI. Moving delay from the clock tree into the RC lag helps only where the lag saturates: with a sine-like strobe, a section at ωRC near 1 moves about 0.6 times as much as its R and C (about ±14 % at these corners), against about ±30 % for the gates. A clock tree of about 100 ps at tt, with the RC lag taking back the difference near ωRC = 1, would bring the spread to an estimated 0.26 UI by the sensitivities in the table. The fixed delay is then set so that the sampling instant at tt sits about 0.02 UI early, because ss moves further than ff.
