# Logic: an exact-match lag rule still trains

## What failed
The planted fault `tests/faults/lag_exact_match.patch` takes a loopback lag only where all 127 read bits equal the sent bits. On the model at the stated tt parameters, with the even slicer sampling in the local echo's crossing (strobe phase 0.857 UI) and the odd slicer 30 ps later, no lag matched exactly and the lag register stayed at its reset value 0, against 74 from the majority rule. The first version of `echo_crossing.case` checked only the codes and the read errors, and it passed on the faulted logic: w came out 45 (model's best 46), the trims 4 and 4, and run mode counted no errors. Runs at ±11 mV of residual echo and at 0.85 and 1.15 times the echo gave the same, with every code within one of the model's best.

## Cause
The transmit pattern is PRBS7 and repeats every 127 bits. At a wrong lag, the product of the decisions and the sent bits is another shift of the same sequence, which has 64 ones against 63 zeros, so sign-sign LMS and the searches on ones and zeros still see a small bias with the right sign and converge. The wrong lag shows only in the LAG register, which a designer reads to find the loop's latency and which the byte lane's deskew will depend on.

## Fix
The case now also checks the lag. Runs of the correct logic at 0.8125 and 0.84375 UI found 75 and 74 bits, so a decision taken in the crossing belongs to one of those, and any other lag is wrong. The faulted logic fails the case with lag 0 (logic bench on a copy with the patch applied).
