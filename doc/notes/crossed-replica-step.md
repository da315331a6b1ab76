# Crossed corners: replica step and residual echo at cold slow devices

## What failed
The review row r5_replica_step holds the largest difference between the echo and replica step responses over one UI to 2.8 % of the echo. The front-end block deck gives 5.86 % at ss_cold (ss devices, 1.71 V, -40 °C, res and cap high), from `make crossed JOBS=1` at commit 3e9248c on the schematic netlists, against 0.11 % at tt and 2.67 % at the locked ss corner. ff_rc_high gives 2.799 %, at the limit.

In the lane at ss_cold (`make crossed CROSSED_CORNERS=ss_cold CROSSED_LANE=ss_cold JOBS=2` at commit dcf93ae, schematic) the residual echo at the sampling instants is 12.69 mV against the specification's 12 mV, and 17.6 mV over the whole local UI.

## Cause
Not traced in full. At ss_cold the front end draws 3.6 mW against 9.6 mW at tt, so the stage and its quarter-scale copy run at about a third of their current. The weight that matches the settled replica step to the echo falls to 0.84 of nominal (1.00 at tt), and the slicer input's mean with both drivers running is -39.7 mV (-5.0 mV at tt). The stage and the copy then no longer share one time constant, and the step responses part over the UI. The read sampling instants also sit 0.41 UI late at this crossing (see crossed-strobe-sampling-point.md), nearer the local echo transitions, where that difference is largest.

## Fix
None has been made, because the front end is outside this work. The copy must track the stage's time constant at low current, or the front end must keep its current at ss and -40 °C.
