# Crossed corners: echo_dac run-mode mean at fast devices

## What failed
The review row r1_echo_dac_mean holds the echo_dac's mean output current with a 1010 pattern within ±25 µA. The txdrv block deck gives -33.6 µA at ff_hot_low_vdd (ff devices, 1.71 V, 110 °C, res and cap low) and -32.6 µA at ff_rc_high (ff devices, 1.89 V, -40 °C, res and cap high), from `make crossed JOBS=1` at commit 3e9248c on the schematic netlists. The locked ff corner gives -32.6 µA, and the row is held at tt alone.

## Cause
The figure follows the device corner alone. Every ff crossing gives -32.6 to -33.6 µA whatever the supply, temperature and res and cap, and every tt and ss crossing lies between -12.4 and +1.2 µA. The quarter-scale NMOS sink and PMOS source of echo_dac therefore part at fast devices. The mean current enters the copy's fourfold transimpedance and shifts the slicer input, which the offset step trims with local PRBS running.

## Fix
None has been made, because echo_dac is outside this work. The sink and source of echo_dac need balancing at ff devices. Training on the model passed at every crossing in 664 word clocks, so the offset step trimmed the shift there.
