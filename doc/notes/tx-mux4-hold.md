# mux4: hold time of the d2 and d3 flip-flops

## What failed

With the data changing at the ck0 crossing itself, d2 and d3 were captured from the next word and the serial stream came out wrong.

## Cause

The d2 and d3 flip-flops sample on the same ck0 rise that launches the next word, as the plan asks. The local clock buffers delay the sampling edge by about 100 ps, so the flip-flops need the old data for a while after the ck0 crossing at the mux4 pins.

## Fix

None in the cell. The serialiser must hold d0..d3 for at least 80 ps after the ck0 crossing. The schematic states this. Runs of the mux4 with predrv load gave these limits, with 100 ohm and 50 ps edges on every input.

| Corner | Data delay after ck0 that fails | Data delay that passes |
|---|---|---|
| tt | 40 ps | 60 ps |
| ss | 40 ps | 80 ps |
| ff | 40 ps | 80 ps |

The txdrv bench launches its data 150 ps after each ck0 crossing. A kit flip-flop in the serialiser has a clock-to-output delay of several hundred picoseconds, which covers the hold.
