# Bias: decoupling of vbn

## What failed
With 2 pF from vbn to vss, two write-strobe drivers (predrv and txdrv) switching at 500 MHz into 50 Ω moved vbn by 6.7 mV peak to peak at tt and 8.2 mV at ff. The unit NMOS runs about 0.3 V above threshold, so that is about 4 % of each mirrored current on the edges.

## Cause
Every sink in txdrv has its drain on a node that swings with the data, and its gate-drain capacitance couples that swing into vbn. The diode's own impedance (about 1/g_m, near 1 kΩ) is too high to hold the line at these frequencies.

## Fix
vbn has 4 pF (four 22.2 µm MIM squares), which halves the ripple to 3.8 mV peak to peak. vbp keeps 2 pF to vdd, with 2.8 mV at tt and 4.5 mV at ss. The mean of either line does not move.
