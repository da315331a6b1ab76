# Read phase: residual echo above 12 mV near the local transitions

## What failed
The specification holds the residual local echo at the slicer input at the sampling instant to 12 mV, with the far end silent. The lane takes it at one read phase. With the memory's read data and DQS_R delayed against the local transmit clocks (`bench/lane.py --read-phase`), on the schematic netlists and the codes that the logic found on the model:

| Corner, read phase | Residual at the sampling instant | Run |
|---|---|---|
| tt, 0.25, 0.5 and 0.75 UI | 8.8, 10.5 and 8.2 mV | `make phase-sweep JOBS=1`, commit 3e9248c |
| tt, 0.34 UI | 17.0 mV | `make phase-sweep PHASES=0.34 JOBS=2`, commit 40faf21 |
| ss, 0.25, 0.5 and 0.75 UI | 12.6, 7.5 and 7.5 mV | `make phase-sweep CORNERS=ss JOBS=1`, commit ab99b43 |
| ss, 0.36 UI | 15.6 mV | `make phase-sweep CORNERS=ss PHASES=0.36 JOBS=2`, commit 76230b7 |

No run had a bit error.

## Cause
This is the case of design review S3. The echo before cancellation moves fastest during a local transition, so a small difference in timing or shape between the stage and its copy leaves a residual there and little elsewhere. Folded over the local UI, the far-end-silent run at tt stays above 12 mV for about 1/16 UI (60 ps), and at ss for about 1/8 UI, and peaks at 16 to 18 mV. The phases 0.34 UI at tt and 0.36 UI at ss were chosen from the runs at 0.25 UI, whose folds put the peak 0.09 UI and 0.11 UI after the sampling instants, and the runs there confirm it. The strobe's phase to the local clocks is not controlled on a board, so any phase can occur.

## Fix
None has been made, because the front end and the calibration are outside this work. The residual over the whole local UI must fall below 12 mV, which is the row s3_echo_residual_ui that stands in `signoff/pending`. The copy's step must follow the echo's through the transition, not only once settled.
