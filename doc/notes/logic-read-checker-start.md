# Logic: read checker started on a stale rotation, and long counting paths

## What failed
In the sequence unit bench, the read checker counted errors on the first run-mode word, and the offset search's decision count was the longest path of the logic at the slow corner.

## Cause
The checker armed on the same word clock as the change to run mode, when the rotation register still held its value from before the alignment step, so its first word was rotated the old way. The searches took the sent bits behind each read word straight from a barrel shifter over seven sent words, in series with the count.

## Fix
The checker starts one word clock into run mode, on the first aligned word that differs from the known word. The sent bits behind the next read word are picked one word clock ahead and registered in `halsum_tx_history`, which takes the shifter out of the counting paths.
