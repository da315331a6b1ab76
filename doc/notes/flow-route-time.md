# Flow: routing takes most of the flow's time

## What failed
The flow is meant to run well inside CI's 30 minutes beside the transistor benches. With the platform's settings (core utilisation 40 %, placement density 0.60, global routing adjustment 0.2 on every layer) `make -f flow/Makefile WORK=build/flow finish` took 22 min 53 s on 2 cores (2,488 s of CPU), of which global routing took 3 min 15 s and detailed routing 16 min 26 s.

## Cause
Pin access runs three times, once in global routing and once before each detailed routing pass, and takes 2 to 2.7 minutes each time on 2 threads (about 9,200 instances, taps included). The detailed router began with 4,178 violations, mostly shorts and spacing on met1, and needed five iterations of 2 to 2.8 minutes each. One antenna violation was left after detailed routing, so the flow repaired it and routed again, with a fresh pin access.

## Attempts
1. Core utilisation 35 %, placement density 0.55, and global routing adjustments of 0.5 on met1 and 0.3 on met2 (flow/fastroute.tcl), so that global routes leave more of the pin layers free. The first iteration began with 2,934 violations and the main detailed routing pass took 544 s instead of 763 s. The whole run took 19 min 44 s (2,116 s of CPU) on commit 677f209: synthesis 25 s, floorplan and placement 1 min 32 s, clock tree 25 s, global routing 3 min 19 s (pin access 2 min 39 s), detailed routing 12 min 55 s (two pin access passes of 2 min 5 s and 2 min 19 s, the main pass with 6 min 54 s of iterations, and an antenna repair of three nets routed again), final report 29 s.

## Open
About 7 minutes of the run is pin access, which the stock flow repeats and no setting skips. With the same settings `make flow` took 22 min 19 s (2,394 s of CPU) on commit 1e72e86, and `signoff sim signoff/halsum.toml flow --corner tt` took 21 min 1 s (2,277 s of CPU) on commit e82aa69. The flow still needs 20 to 22 minutes of wall time on its 2 cores, which is not well inside CI's budget beside the transistor benches.

## Threads under signoff run
Commit c764079 set the flow's threads from nproc, capped at four. Under `signoff run` nproc reports a single core, so the clean-clone CI run of commit b63e364 routed the logic on one thread: detailed routing was still in pin access 25 minutes after global routing ended, and the flow was the last bench of that run. The flow is back to a fixed 2 threads, as in the `signoff sim` run of commit e82aa69 (21 minutes).

## Four threads, and signal routing from met2
nproc honours OMP_NUM_THREADS, which signoff sets to 1 for every tool it starts, so nproc's one core under `signoff run` says nothing of the machine. With 4 threads (`make -f flow/Makefile WORK=/tmp/flow4 NUM_CORES=4 finish` on commit f76521d, two helpers' simulations sharing the 8 cores) the flow took 15 min 32 s (41 CPU minutes), with the same figures as on 2 threads: setup 0.353 ns, hold 0.101 ns, 0 violations. Global routing took 1 min 40 s, and detailed routing five iterations of 1 to 1.7 minutes from 3,976 violations, then a second pin access and reroute after the antenna repair. The flow now runs on 4 threads.

Routing signals from met2 up (MIN_ROUTING_LAYER = met2, same run otherwise) left met1 to pin access but crowded met2: the first iteration ended with 21,738 violations, 10,599 of them shorts on met2, after 6 min 50 s. That run was stopped, and signals still route from met1.
