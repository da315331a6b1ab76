# Byte: read centring takes the middle of two eyes merged by a missed crossing

## What failed
On the stated ss parameters the byte ends training in cal_fail in word alignment (fail step 8). Without skews, bits 0, 4 and 6 centred on deskew code 46, which the model puts 0.47 UI from the middle of their eyes, while the other five bits took code 12 (-0.03 UI), and bit 4 was named. With the per-bit skews of `tests/cases/byte/skew_ss.case`, bits 0 and 4 centred 0.47 and 0.23 UI off, and bit 0 was named. Byte bench top of commit 3fb4164, `build/byte/halsum_byte_tb +params=tests/cases/model/ss.params`.

Over noise seeds 1 to 4 at the stated ss parameters without skews (`+seed=N`, 100 run words after seed 1), seed 1 and seed 3 ended in cal_fail in word alignment (bits 4 and 1 named), and seed 4 trained every bit on code 12 with no error. Seed 2 is the worst outcome: bits 2 and 4 centred on code 46, training passed without cal_fail, and run mode counted 118 errors in 13,056 read bits.

## Cause
The stated ss deskew table steps 70 ps a code, and each code is judged on 128 counted bits. Bit 0's map of clean codes fails only at codes 5, 20, 33 and 59. The crossing near code 46 fell between two codes whose 128 bits both showed no PRBS7 recurrence violation, so codes 34 to 58 formed one clean run of 25 codes that spans two eyes, and its middle is a crossing. The engine takes the longest run, which is exactly the merged one.

The byte makes this likelier than the slice. An inner bit's neighbours are the byte's own drivers, which are idle during centring, so the eye that it scans carries no crosstalk and its error zone at a crossing is narrower than the slice's, whose two bench neighbours send during centring. The slice at the stated ss parameters with noise seeds 1 to 7 always saw that crossing. Which bits of the byte merge depends on their noise seeds.

## Fix
Attempt 1 (commit 947f256): the centring engine keeps every run of 4 codes or more until the scan ends, at most 12 below code 63 and the one that closes there. The longest run with failing codes on both sides is refused when it is at least 1.75 times the next longest such run and that one is at least 8 codes long, and the choice among the rest is the old one. A merged run is about twice an eye, while the table's bend makes eyes at the two ends of the range differ by at most 1.26 times, and the floor of 8 codes keeps a short clean patch in a noisy crossing from counting as an eye. The old rule chose the same run whenever nothing is refused. `centre_tb` has a case with bit 0's map above (the old engine took code 46, the new one takes 12) and a run of 13 beside a patch of 4 (kept). The slice's logic bench passed its 84 runs, and the slice grew from 7,219 to 10,119 Yosys cells (1,239 to 1,384 flip-flops).

On the byte at the stated ss parameters, noise seeds 1 to 4 now train every bit on code 12 with no read error. `skew_ss.case` still misses: bit 4, with its read data 0.125 UI early, took code 54, 0.23 UI from the middle of its eye, and run mode counted no error. Its map has a clean run of 18 codes that touches code 63 and holds a missed crossing. The rule above judges only runs with failing codes on both sides, because a run at either end of the range may be a cut eye of any length, and 18 codes is only 1.3 times the longest full eye, within reach of the table's bend. A run at an end of the range would need its own test (for example its length against the longest full eye measured at the same end), which is not made.

Attempt 1 was reverted (commit a498aa0). Its rule is a change to the read-centring step's own rule, which the plan sets, so it must first go through the plan's review, and it made the slice's logic about 40 % larger. The miss stays listed, with the byte cases of the commit after the revert in the datasheet. The plainer fixes that such a review should weigh are more counted bits per code near a run's ends, or a finer deskew step at the slow corners.
