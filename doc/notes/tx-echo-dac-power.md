# echo_dac: power and corner spread

## What failed

The first echo_dac steered every bit current either to the shared steering pair or to the dummy. It drew 1.10 mA at code 47 with PRBS data (2.0 mW at tt), above the 1.4 mW budget, because a clear bit still ran its full current from the supply through the dummy.

## Fix

A clear bit now has its source gate tied to vss (sink) or vdd (source) instead of vbn or vbp. It draws nothing, and the series bit switch is gone from the current path. The codes change only between training updates, which are 8 word clocks apart, and a bit gate settles within a few nanoseconds. echo_dac now draws 0.75 mA at code 47 with PRBS data (1.36 mW at tt, bench diode units) and 1.0 mA in idle.

## Corner spread

A bit is made of 2^k sub-units (nfet W 0.485 um, pfet W 1.07 um, L 0.5 um), so the binary ratios are exact. The sub-unit widths were set by simulation at tt, because the narrow devices do not carry their width ratio of the bias unit. Their current tracks the bias unit poorly across corners.

| Corner | Sink at code 47 | Source at code 47 | LSB (sink, source) | DNL | INL |
|---|---|---|---|---|---|
| tt | 499 uA | 499 uA | 10.55, 10.49 uA | within 0.05 LSB | within 0.7 LSB |
| ss | 434 uA | 473 uA | 9.14, 9.88 uA | within 0.09 LSB | within 1.0 LSB |
| ff | 579 uA | 532 uA | 12.27, 11.23 uA | within 0.04 LSB | within 0.6 LSB |

These are operating points with out held at VDD/2. The echo step absorbs the scale: matching a quarter of the driver swing takes about code 49 at ss and 41 at ff instead of 47. The difference between sink and source is a constant offset on the copy, which the second offset pass trims.
