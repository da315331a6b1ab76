# mux4: slow output node and duty-cycle error

## What failed

The first mux4 selected each bit through two transmission gates in series, one per clock of its pair, into a held output node. The node rose in about 400 ps and fell faster, and the output buffer turned that into 50 ps of duty-cycle error at d. Every picosecond of duty-cycle error moves the run-mode mean pad current by about 2 uA on a 1010 pattern, so the txdrv bench printed a mean of -140 uA at tt instead of the -36 uA that the settled currents alone give.

## Cause

Two series gates doubled the resistance, and every branch hung two sets of junctions on the output node and its midpoints. The node time constant was set by the gates themselves, so wider gates did not help.

## Fix

Each bit now has one gate, driven by a window pulse made from its clock pair by a NAND2 and an inverter. The window opens on the rising clock at the series NMOS of the NAND and closes on the falling clock. Both data edges at d are triggered by a window opening, so rise and fall take the same path. The first output inverter (n 1.14 um, p 1.36 um) sets the high and low times at d equal within 1 ps at tt. The remaining error of the predrv and txdrv is removed in predrv (see tx-predrv-crossing).

| Corner | ck0 launch to d0 window at d | Width of a one at the pad (1010) |
|---|---|---|
| tt | 3.34 ns | 999 ps |
| ss | 3.44 ns | 1007 ps |
| ff | 3.27 ns | 1000 ps |

The latency was measured on the mux4 with predrv load, and the widths with the txdrv block bench, both on the schematic.
