# Logic: centring words counted under the next deskew code

## What failed
The first centring engine delayed the deskew code through four registers to tag each read word. In the engine's unit bench (`tb/unit/centre_tb.sv`), a read stream whose decisions reach the engine 3 to 4 word clocks after they are made gave a map of clean codes one code off at every edge of a clean run, and the chosen code moved with it. Pipelines of 4 to 6 word clocks passed.

## Cause
The tag is taken on the edge after it leaves its pipeline, so four registers tagged the first word on the fifth edge after a code change, not the fourth. The counted words then ran up to 14 word clocks after the change, and with the FIFO's shortest read distance their last decisions were made under the next code. The slice's own pipeline lies between 3.3 and 4.5 word clocks (FIFO read distance of 2 to 3 word clocks at any ck4 phase, plus gathering and the engine's own register), so the model could only show it as a blur of one code at each edge of an eye.

## Fix
The pipeline is one register shorter (`CentreTagDelay` - 1), so the counted words are read 6 to 13 word clocks after a change, which is right for pipelines of 3 to 5 word clocks. The unit bench runs every map at 3, 4 and 5 word clocks and expects a different map at 2 and at 6, which shows that it sees a word counted under the wrong code.

## Also found on the way
- Icarus drops the enum type of a package constant used inside a port expression (`.every_i(state_q == StIdleOffset)`) and then refuses an assignment of that constant elsewhere in the module. The comparisons are named as signals first.
- The bench top read CAL_WORDS into the variable that held STATUS, so the done bit of the next test was a bit of the count and `+force_w_run` was skipped. `weight_zero_run.case` then counted no errors. The count has a variable of its own, and the case also requires 16,000 checked bits.
