# CI: over its 30 minutes with the deskew and the flow

## What failed
`.ci/run` on a clean clone of commit b63e364 took 3,998 s (230 CPU minutes) on 8 cores, and the landed run of commit f76521d 3,314 s. The spec check alone took 2,830 s and the planted faults 908 s after it.

## Cause
Three things set the time. The flow ran on one thread, because signoff sets OMP_NUM_THREADS=1 for every tool and nproc honours it, and detailed routing alone took 30 minutes (flow-route-time.md). The strobe deck, with a deskew on each of its two paths, took about 6 CPU minutes and ran nine times: in the model bench and the lane bench at each corner, and again in the echo_dac fault's model bench at each corner. That deck saved every node, about 2.3 GB a run. The fault's model benches took 899 s, most of it the block decks.

## Fix
- The flow runs on 4 threads (15 min 32 s and 41 CPU minutes alone, with the same figures as on 2).
- The model and lane benches of one run compose the same block decks on equal netlists, so each block deck runs once: the first bench runs it and leaves its figures in build/shared_decks/, keyed by a digest of the deck with the content of every project file it includes, and the other waits for it and takes them (bench/deck.py run_shared).
- The strobe deck saves only the nodes it measures and runs at a 10 ps largest step: 248 s against 349 s at tt, with cke edges and data crossings within 1 ps and deskew delays within 7 ps at code 63 of the 5 ps run.
- The lane decks use ngspice's KLU solver: the far-end-silent lane at tt took 350 s against 453 s, and its waves after 20 ns differed by 7 uV at most. KLU did not speed the strobe deck, whose figures it left unchanged.

Timed alone at tt on commit 15e7e2c with a loaded machine: `signoff sim signoff/halsum.toml model --corner tt` took 5 min 14 s with its block decks, and the lane bench after it 10 min 49 s, with every block deck taken from the model bench's run.

## Result
`.ci/run` on a clean clone of commit 0a16bd4, HOME unset, took 3,259 s on 8 cores, exit 0, with SIGNOFF OPEN for the slice (41 of 45 items, the four failures on the pending list) and SIGNOFF PASS for the three drawn blocks. Two other runs shared the machine: a flow on 2 threads for its first 15 minutes and two ngspice runs throughout. The build and the tests took 5 minutes. The rows took 2,149 s, and the flow, on 4 threads under a load of 10 to 13, was the last of them at about 35 minutes (synthesis alone took 6 minutes against 27 s on an idle machine). The planted faults took 794 s after the rows, most of it the echo_dac fault's model bench at ff, whose strobe deck took 7 minutes. The lanes finished their block decks about 12 minutes in and their transistor runs about 33 minutes in.

## Open
By the benches' single-run times the whole run needs about 150 CPU minutes (an estimate, since CPU time was not recorded), so 8 cores cannot hold it under 30 minutes whatever the order. What would shorten it most: a flow that starts on an idle machine or needs less routing, a cheaper catch for the echo_dac fault, and fewer CPU minutes in the slicer-offset samples, the deskew bench and the lane with both directions. ci_time stays in signoff/pending.
