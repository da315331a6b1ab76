# txdrv: run-mode mean pad current

The idle pad current is zero by construction: in idle both sources run into their own dummies, and the txdrv bench prints tens of picoamperes of leakage at every corner. The run-mode mean on a 1010 pattern is not zero.

| Bias | tt | ss | ff |
|---|---|---|---|
| Bench diode units fed by 100 uA | -23 uA | +5 uA | -36 uA |
| bias cell as it stands | -63 uA | -35 uA | -75 uA |

Both rows come from the txdrv block bench on the schematic.

## Cause

With bench diode units the source delivers 1.879 mA and the sink 1.952 mA at tt. Both are 20 bias units, but the PMOS source runs at 0.55 V across it against 1.32 V in the bias diode, and the NMOS sink at 0.66 V against 0.94 V. Channel-length modulation at L = 0.5 um therefore costs the source 6 % and the sink 2.4 %. The transient charge of the steering pairs adds to the settled difference of -36 uA.

The bias cell makes vbp from an NMOS unit whose drain sits at vbp (0.49 V) while its reference diode sits at 0.94 V, so its PMOS diode carries 95.3 uA instead of 100 uA at tt. The source then delivers 1.794 mA, and the mean falls by another 40 uA.

## What to do

Nothing in txdrv. The second offset pass runs with local PRBS at the frozen weight and trims this mean together with the echo_dac mean (-4.5, -3.5 and -6.8 uA at tt, ss and ff with the bias cell, see tx-echo-dac-mean). A larger PMOS switch helps little: 90 um instead of 60 um raises the source by only 17 uA and adds gate load to the predrv. A vbp that really carries 100 uA per unit would remove the second part.
