# Byte: read centring takes the middle of two eyes merged by a missed crossing

## What failed
On the stated ss parameters the byte ends training in cal_fail in word alignment (fail step 8). Without skews, bits 0, 4 and 6 centred on deskew code 46, which the model puts 0.47 UI from the middle of their eyes, while the other five bits took code 12 (-0.03 UI), and bit 4 was named. With the per-bit skews of `tests/cases/byte/skew_ss.case`, bits 0 and 4 centred 0.47 and 0.23 UI off, and bit 0 was named. Byte bench top of commit 3fb4164, `build/byte/halsum_byte_tb +params=tests/cases/model/ss.params`.

Over noise seeds 1 to 4 at the stated ss parameters without skews (`+seed=N`, 100 run words after seed 1), seed 1 and seed 3 ended in cal_fail in word alignment (bits 4 and 1 named), and seed 4 trained every bit on code 12 with no error. Seed 2 is the worst outcome: bits 2 and 4 centred on code 46, training passed without cal_fail, and run mode counted 118 errors in 13,056 read bits.

## Cause
The stated ss deskew table steps 70 ps a code, and each code is judged on 128 counted bits. Bit 0's map of clean codes fails only at codes 5, 20, 33 and 59. The crossing near code 46 fell between two codes whose 128 bits both showed no PRBS7 recurrence violation, so codes 34 to 58 formed one clean run of 25 codes that spans two eyes, and its middle is a crossing. The engine takes the longest run, which is exactly the merged one.

The byte makes this likelier than the slice. An inner bit's neighbours are the byte's own drivers, which are idle during centring, so the eye that it scans carries no crosstalk and its error zone at a crossing is narrower than the slice's, whose two bench neighbours send during centring. The slice at the stated ss parameters with noise seeds 1 to 7 always saw that crossing. Which bits of the byte merge depends on their noise seeds.

## Fix
Not made yet, so `skew_ss.case` stays as a listed miss. A run that holds a missed crossing is about twice as long as a run bounded by failing codes on both sides, so the engine could refuse a run longer than 1.5 times the shortest bounded run. That needs the runs kept until the scan ends (at most 13 runs of 4 codes or more) and a choice among them in the drain state. The change is in `halsum_centre`, which the slice shares, so the slice's centring cases and `centre_tb` must pass again with it.
