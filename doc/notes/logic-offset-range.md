# Logic: offset_range raised by a large residual echo

## What failed
The first offset search raised offset_range whenever its search on ones or its search on zeros ended at -32 or +31. Its unit bench passed, but an echo well beyond the replica's range (w = 47 leaving more residual than the ±96 mV trim range) then ended training in the first offset step with offset_range, not in the echo step with echo_range, so the status named the wrong cause.

## Cause
The first offset step runs at w = 47 before the echo is trained. A large residual follows the sent bit, so the search on ones and the search on zeros are driven to opposite ends of the range, though their mean, the offset that is stored, is right.

## Fix
offset_range is judged on the stored mean code alone. An offset beyond the range and a stuck slicer put both searches at one end, so the mean lies at -32 or +31 and the flag is raised. The sequence unit bench's case of an echo far beyond the replica (best code 80) now expects echo_range from the echo step, where it had expected offset_range from the first offset step, and `make logic-unit` passes. `echo_range.case`, `offset_range.case` and `stuck_slicer.case` of the logic bench hold the three outcomes on the model.
