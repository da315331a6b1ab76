# Byte: echo weights up to two codes from the model's best

## What failed
`skew_tt.case` and `skew_ff.case` require every bit's echo weight within one code of the model's own best, as the slice's cases do. At tt, bit 5 trained to w = 44 against 46 and bit 4 to 46 against 45 (within one). At ff, bits 4 and 5 trained to 47 against 49. The byte at the stated ff parameters without skews gave the same two bits at 47 and 47, and bit 6 at 48. One code moves the residual echo by about 3.5 mV at the slicer. Byte bench top of commit 3fb4164, `tb/logic_bench.py --byte`.

## Cause
Near-end crosstalk from the neighbours' own write streams during the echo and offset steps. The slice trains its echo with the far end idle and its bench neighbours silent, and so does the model's best code, which leaves crosstalk out. In the byte, every bit's driver sends PRBS7 through those steps, so an inner bit sees about 5 mV of crosstalk from each neighbour, comparable to the residual of one or two codes that sign-sign LMS has to resolve near the optimum. The same byte built with the model's bench sources on both sides of every bit (silent while the memory is idle) trained every weight within one code at tt with the skews of `skew_tt.case` and at ff without skews. The neighbours' streams are phases of one PRBS7 sequence, 16 bits apart. Their correlation with a bit's own steady bits, the ones the LMS counts, is -0.008 at those shifts (it is large only at shifts 0, ±1 and 72), so the crosstalk adds noise to the count rather than a bias. Nothing else was measured.

## Fix
Not made yet, and the two cases stay as listed misses. Two changes would remove it: train the echo of even and odd bits in turn with the other half's drivers idle, which doubles the echo step (about 200 word clocks more, still within the 1,250 of the calibration), or average longer before freezing (more fine updates and the mean of 16 codes). The lane with crosstalk from the byte's own bits has not been run on transistors, so the effect on the residual echo there is not known.
