# Model: best echo code moved with the strobe phase

## What failed
The model's own best echo code, taken as the code with the smallest largest residual over every sampled bit, moved from 43 to 48 when cke sat on a local echo crossing, and four runs of the strobe sweep failed their check of the trained code against it.

## Cause
Bits next to a local transition are sampled inside the crossing, where the residual depends on the edge's timing more than on the weight. The LMS counts only bits equal to both sent neighbours, so it aims at a different optimum.

## Fix
The model takes its best echo code on bits equal to both sent neighbours, as the LMS does, and prints the residual over every bit beside it (12.9 mV at tt against 7.5 mV on settled bits). The residual over every bit is what the row s3_echo_residual_ui is about.
