# txdrv: PMOS source close to the edge of saturation at ss

## What was seen
An operating-point deck of bias, tx and frontend with the pad on 50 ohm to VDD/2 and the driver sending a zero (deck.py at tt, ss and ff, schematic) put the PMOS source's drain (ptail) at 1.22, 1.20 and 1.24 V. At ss that leaves 0.51 V across the source against an overdrive of roughly 0.45 V, and a one raises the pad and ptail by about 0.1 V more. The block bench shows the result: the settled one is 1.78 mA and the zero -1.92 mA at ss, and the run-mode mean is -45 uA. The NMOS sink keeps more room (ntail 0.57 V at ss).

The same deck put outp - outn at -5, -16 and -25 mV at tt, ss and ff with the far end silent, and the eye at ss (doc/plots/eye_ss.png) sits about 40 mV below zero with offset codes of zero. Both are inside the offset DAC's range of about +-96 mV.

## Cause
The source is 20 units of pfet_01v8 W=12 L=0.5 from vbp, biased for 100 uA each, and its switches (W=60, L=0.15) add their own drop, so at 1.71 V the pad's DC level leaves little room above the source.

## Fix
Not changed in this first cut. The lane closes at ss with no errors, and the second offset pass is meant to trim the mean. Longer source devices at lower overdrive, or wider switches, are the options when the driver is polished.
