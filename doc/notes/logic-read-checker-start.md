# Logic: read checker started on a stale rotation, and long counting paths

## What failed
In the sequence unit bench, the read checker counted errors on the first run-mode word, and the offset search's decision count was the longest path of the logic at the slow corner.

## Cause
The checker armed on the same word clock as the change to run mode, when the rotation register still held its value from before the alignment step, so its first word was rotated the old way. The searches took the sent bits behind each read word straight from a barrel shifter over seven sent words, in series with the count.

## Fix
The checker starts one word clock into run mode, on the first aligned word that differs from the known word. The sent bits behind the next read word are picked one word clock ahead and registered in `halsum_tx_history`, which takes the shifter out of the counting paths.

## Later: the checker could start one word off
A known word with one bit in error differs from the known word, so the checker started on it and counted about 1,600 errors in 200 words until the next start. The checker now starts on the first aligned word within 2 bits of the PRBS's first word (the known word lies 9 bits from it), so it can no longer start on a known word, and it still starts on a first PRBS word with one bit error. `tb/unit/prbs_tb.sv` holds both cases. It no longer starts on inverted PRBS7 at all, so `weight_zero_run.case` forces w = 0 only after the check has started.
