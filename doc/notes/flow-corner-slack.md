# Flow: the corner report's setup slack was stale

## What failed
The first corner report of a routed run gave a setup slack of -10.736 ns at the slow corner and -0.682 ns at the fast corner, while the flow's own final report, in the same session, gave a worst setup slack of +0.26 ns.

## Cause
flow/corner_slack.tcl took each slack from the worst path's own slack (`[[$end path] slack]`). In OpenROAD 26Q2 that value can be left from before the last update of required times, so the slow corner's reg_rdata_o[0] showed its arrival of 10.736 ns against a required time of zero. The path end's slack (`[$end slack]`) is computed with its check, and it gave +0.264 ns for the same path.

## Fix
The report takes the path end's slack. flow/figures.py also compares the worst slack over both corners with the flow's own final metrics (finish__timing__setup__ws and finish__timing__hold__ws) and prints nothing if they differ by more than 1 ps, so a report of this kind fails the bench instead of giving a figure. tests/test_flow.py holds both cases.
