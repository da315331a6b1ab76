# echo_dac: power and corner spread

## What failed

The first echo_dac steered every bit current either to the shared steering pair or to the dummy. It drew 1.10 mA at code 47 with PRBS data (2.0 mW at tt), above the 1.4 mW budget, because a clear bit still ran its full current from the supply through the dummy.

## Fix

A clear bit now has its source gate tied to vss (sink) or vdd (source) instead of vbn or vbp. It draws nothing, and the series bit switch is gone from the current path. The codes change only between training updates, which are 8 word clocks apart, and a bit gate settles within a few nanoseconds. echo_dac now draws 0.75 mA at code 47 with PRBS data (1.36 mW at tt, bench diode units) and 1.0 mA in idle.

## Corner spread

A bit is made of 2^k sub-units (nfet W 0.485 um, pfet W 1.10 um, L 0.5 um), so the binary ratios are exact. The narrow sub-units do not keep their width ratio to the wide bias units over the corners. The first version copied the sink from vbn and the source from vbp, and its sink ran 12 % above its source at ff. The sink is now biased from source sub-units through a diode of its own sub-units (see tx-echo-dac-mean), so both arrays move together.

| Corner | Sink at code 47 | Source at code 47 |
|---|---|---|
| tt | 488 uA | 487 uA |
| ss | 450 uA | 458 uA |
| ff | 534 uA | 522 uA |

These are operating points with the bias cell and out on 200 ohm to VDD/2. The code-47 current still moves by -7 % at ss and +8 % at ff against tt, while the txdrv swing moves by about 1 %, so the trained code moves with the corner. The second offset pass trims what is left of the sink and source difference.
