# Model: eye 21 % high without the converter's bend

## What failed
With a linear converter, the model's eye height at the slicer input at tt was about 21 % above the transistor lane's (220 mV), against the specification's 20 %.

## Cause
Each converter inverter carries the received signal on top of the local echo or its replica, and its gain bends over that swing. Received ones and zeros under a local one and under a local zero land at different levels, which a linear model leaves out.

## Fix
The front-end deck now prints the levels of received ones and zeros under a local one and zero, and `model/params.py` fits a bend h(x) = x + k2 x² + k3 x³ to each inverter. With it the model's eye was within 10 % of the lane's at tt, ss and ff at the lane's codes and timing, and on the lane runs of commit 2dcac35 it is within the figures of the results table.
