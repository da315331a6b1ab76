# Crossed corners: follower deviation above 3 % at fast, hot, low supply

## What failed
The review row r4_follower_gain_error holds each follower's deviation from a straight line over its swing to 3 %. The front-end block deck gives 3.04 % at ff_hot_low_vdd (ff devices, 1.71 V, 110 °C, res and cap low), from `make crossed JOBS=1` at commit 3e9248c on the schematic netlists. Every other crossing gives 0.83 % or less, and tt gives 0.11 %.

## Cause
Not traced. At that crossing the follower's slope falls to 0.71 against 0.91 at tt, while its swing is small (87 and 73 mV against 146 and 133 mV at tt, because the stage's transimpedance is low there, see crossed-transimpedance.md). A follower whose slope moves that much within a small swing is near the edge of its operating region. The output sits about 1.3 V above ground on a 1.71 V supply, and hot fast devices have the lowest thresholds, so the headroom of the follower's devices is the first thing to check.

## Fix
None has been made, because the follower is outside this work.
