# CI: over its 30 minutes with the deskew and the flow

## What failed
`.ci/run` on a clean clone of commit b63e364 took 3,998 s (230 CPU minutes) on 8 cores, and the landed run of commit f76521d 3,314 s. The spec check alone took 2,830 s and the planted faults 908 s after it.

## Cause
Three things set the time. The flow ran on one thread, because signoff sets OMP_NUM_THREADS=1 for every tool and nproc honours it, and detailed routing alone took 30 minutes (flow-route-time.md). The strobe deck, with a deskew on each of its two paths, took about 6 CPU minutes and ran nine times: in the model bench and the lane bench at each corner, and again in the echo_dac fault's model bench at each corner. That deck saved every node, about 2.3 GB a run. The fault's model benches took 899 s, most of it the block decks.

## Fix
- The flow runs on 4 threads (15 min 32 s and 41 CPU minutes alone, with the same figures as on 2).
- The model and lane benches of one run compose the same block decks on equal netlists, so each block deck runs once: the first bench runs it and leaves its figures in build/shared_decks/, keyed by a digest of the deck with the content of every project file it includes, and the other waits for it and takes them (bench/deck.py run_shared). This was taken out again (commit f128247): benches share no results, so each bench runs its own block decks in its own folder.
- The strobe deck saves only the nodes it measures and runs at a 10 ps largest step: 248 s against 349 s at tt, with cke edges and data crossings within 1 ps and deskew delays within 7 ps at code 63 of the 5 ps run.
- The lane decks use ngspice's KLU solver: the far-end-silent lane at tt took 350 s against 453 s, and its waves after 20 ns differed by 7 uV at most. KLU did not speed the strobe deck, whose figures it left unchanged.

Timed alone at tt on commit 15e7e2c with a loaded machine: `signoff sim signoff/halsum.toml model --corner tt` took 5 min 14 s with its block decks, and the lane bench after it 10 min 49 s, with every block deck taken from the model bench's run.

## Result
`.ci/run` on a clean clone of commit 0a16bd4, HOME unset, took 3,259 s on 8 cores, exit 0, with SIGNOFF OPEN for the slice (41 of 45 items, the four failures on the pending list) and SIGNOFF PASS for the three drawn blocks. Two other runs shared the machine: a flow on 2 threads for its first 15 minutes and two ngspice runs throughout. The build and the tests took 5 minutes. The rows took 2,149 s, and the flow, on 4 threads under a load of 10 to 13, was the last of them at about 35 minutes (synthesis alone took 6 minutes against 27 s on an idle machine). The planted faults took 794 s after the rows, most of it the echo_dac fault's model bench at ff, whose strobe deck took 7 minutes. The lanes finished their block decks about 12 minutes in and their transistor runs about 33 minutes in.

## Open
By the benches' single-run times the whole run needs about 150 CPU minutes (an estimate, since CPU time was not recorded), so 8 cores cannot hold it under 30 minutes whatever the order. What would shorten it most: a flow that starts on an idle machine or needs less routing, a cheaper catch for the echo_dac fault, and fewer CPU minutes in the slicer-offset samples, the deskew bench and the lane with both directions. ci_time stays in signoff/pending.

## Where the CPU time goes
Measured one at a time on an idle machine at ff, commit f128247 (`signoff sim signoff/halsum.toml lane --corner ff`, 1,969 CPU seconds, 22 min 16 s): the block decks txdrv 30 s, channel step 15 s, front end 74 s, slicer 77 s and strobe 8 min 31 s, the training 1 min, then the far-end-silent lane 7 min 40 s and the lane with both directions 12 min 47 s side by side. The model bench is that run less its two lanes, about 12 CPU minutes.

The deskew cell sets most of it. It has 696 of halsum_dq's 1,114 devices. The strobe deck, which carries two of them, took 486 s at ff, and 48 s with each deskew replaced by two inverters (same number of time points, 3,608). The far-end-silent lane took 404 s, and 164 s with that replacement. Three things add up:
- ngspice's reading of a deck grows with the square of the device count with the kit's models: a chain of 250, 500 and 1,000 inverters took 5, 31 and 113 s to read. The strobe deck spends about 100 s reading.
- Every operating point with the cell fails gmin and source stepping and is found by the transient operating point: about 150 s of the strobe deck and 80 s of the lane.
- Each time point costs about 10 times as much in the strobe deck as without the cell.

Three ways round it were tried and dropped:
- `set ngbehavior=hsa` (which signoff's own decks use) reads the 1,000-inverter chain in 8 s, but made every Newton iteration about a third slower: the far-end-silent lane took 483 s against 404 s.
- Going straight to the transient operating point (`optran 0 0 0`) found the strobe deck's in 68 s against 150 s, but failed on the lane.
- Node sets on the deskew's register and half-step latches halved the lane's operating point (42 s against 83 s), which is small beside the run.

The planted echo_dac fault is now caught by a bench of its own (`bench/blocks/echo_dac.sp`, 3 s a corner) in place of the model bench at every corner.

By these single-run times the whole run needs about 200 CPU minutes (an estimate: the lane and model benches about 120, the flow 41 to 62, the deskew bench 12, the slicer samples 6, the logic and byte benches 6, the faults 5), so 8 cores need about 25 minutes after the 5 minutes of build and tests, and the lane at ff alone is 22 minutes long. A deskew cell of a few hundred devices would cut the strobe deck and the lanes most.

## A deskew cell of fewer devices, not merged yet
Branch deskew-lean (commit 39a816e) replaces the tapped cell with six binary stages in series, one for each code bit, each a fast and a slow branch of inverter pairs chosen by transmission gates: 283 devices against 696. At commit 1753ed3 (`bench/deck.py bench/blocks/deskew.sp`, schematic) it meets every deskew row at tt, ss and ff: largest step 0.053, 0.069 and 0.039 UI, range 2.31 UI at ff, rise against fall 5.0, 4.4 and 3.4 ps, shortest pulse over the steps and jumps 48.2, 47.7 and 48.5 %, 0.53 mW at tt. At ss devices, 1.71 V and -40 C the step is 0.067 UI and rise against fall 12.8 ps. The strobe deck at ff took 151 s against 486 s on a shared machine, and found its operating point by gmin stepping.

It is not merged, because it changes what a code change does to the clocks. To leave no partial pulse in the line, the cell stops its input for a low half of the strobe, waits four strobe periods for the line to empty, and only then loads the new code, so every code change drops 4 to 5 strobe pulses and a jump up to about 9 at ss (1 to 2 with the tapped cell). The model's strobe still slips at most one cycle on a change, and the read FIFO's distance behind the write pointer and the centring step's two discarded words were not checked against the longer gap. The model, the logic bench and the full sweep must follow before the cell replaces the tapped one.

## Result of the second round
`.ci/run` on a clean clone of commit 3a90d50, HOME unset, nothing else running on the 8 cores, took 1,760 s (29 min 20 s), exit 0. The build took 1 min 48 s and the tests ran beside the sign-off. The slice's rows took 1,519 s (SIGNOFF OPEN, 43 of 46 items, the three failures on the pending list), and the planted faults 136 s after them. The lane benches ended 22, 22 and 27 minutes into the run at tt, ss and ff, the model benches 20 to 22 minutes in, and the flow took 11 min 31 s. A first start of the same run on commit 23aba43, with a 4-thread flow of other work on the machine, was stopped after 19 minutes to take in the flow's new settings.

What changed since the run of 0a16bd4: the echo_dac fault is caught by its own bench, the model bench runs at nice 5 so that the lane bench's chain of strobe deck, training and lane with both directions gets the cores first, the Verilator builds run beside the rest of the build and the tests beside the sign-off, and the flow's settings cut it from about 70 to 19 CPU minutes (flow-route-time.md). The block decks are no longer shared, which costs each corner a second strobe deck.

## Open
The margin to 30 minutes is 40 s. The run was not made on 2 cores; by the single-run times above it needs about 170 CPU minutes (an estimate), about 85 minutes on 2 cores. The deskew cell is still most of every transistor deck's time, and branch deskew-lean holds the cell that would cut it.
