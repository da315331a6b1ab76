# Logic: read FIFO not restarted after the read strobe pauses

## What failed
The read side of the FIFO started once, after reset, and then read a word on every word clock. A pause of ck4 shifts every later write against the reads by the pause. In `tb/unit/fifo_tb.sv`, pauses of 8 to 12 ck4 periods (depending on the ck4 phase) left every later word read 1 ns before its slot was written again, or 3 ns after it was written, against a margin of one ck4 period.

## Cause
Nothing brought the read side back behind the writes. A start of training did not touch the FIFO, and the read register kept its own count through the pause.

## Fix
The read side restarts at every start and whenever the synchronised write pointer has not moved for two word clocks: it stops, takes the write pointer as its own, and reads again when the next word becomes visible, which puts it 2 to 3 word clocks behind the writes as after reset. The same standstill ends training with cal_fail and the stall flag (STATUS bit 5), and the bias wait waits for the pointer to move. The FIFO bench pauses ck4 for 1 to 16 periods at four phases and checks that every word read after the pause is a whole written word, read at least 4 ns after its write and 4 ns before its slot is written again. Reads from the start of a pause until four word clocks after it are not judged, because the read side learns of the pause only two word clocks in. The FIFO without the restart fails eight of those cases.
