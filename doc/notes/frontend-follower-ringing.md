# Front end: follower ringing

## What failed
Into the 10 fF slicer estimate, each follower rang at about 2 GHz for 1 ns after every received edge, with 11.7 % overshoot on a full received step. The swing with both drivers active read 178 mV peak to peak at tt, against 150 mV from the DC gains.

## Cause
The flipped voltage follower is a two-pole loop, at the drain node x of M1 and at the output, and with a small load the two poles are close.

## Fix
A 60 fF MIM capacitor from x to vdd makes x the dominant pole. The overshoot is 1.5 %, and the swings are 146 mV and 133 mV at tt (schematic, block deck). A 1.8 V edge coupled through 2 fF, as a rough stand-in for the slicer's kickback, moves the output by 66 mV and it is back within 1 mV after 165 ps.
