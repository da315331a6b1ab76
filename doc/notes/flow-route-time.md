# Flow: routing takes most of the flow's time

## What failed
The flow is the largest single consumer of CI's CPU. On commit f128247, `make -f flow/Makefile WORK=build/flow_base NUM_CORES=4 finish` took 23 min 25 s and 4,220 CPU seconds, of which detailed routing took 3,302 s and global routing 533 s. The routed logic met its limits (setup 0.168 ns, hold 0.088 ns, 0 violations).

## Cause
Pin access ran three times (in global routing, before the main detailed routing pass, and again after the antenna repair), at about 7 CPU minutes each. Of its 83 s on 4 threads, 53 s went to matching the access patterns of abutting cells row by row, because every pair of neighbours is checked pattern by pattern. Single cells with a free site on either side skip that step.

The detailed router left 4,418 violations after its first iteration and needed nine iterations, the last of them a 'stubborn tiles' iteration of 8 CPU minutes for five violations. The violations were met1 shorts and spacing errors at the pins, not crowding. After the second iteration the 144 a222oi_1 cells carried 610 of the 2,013 violations (4.2 a cell, against 0.16 for nand2_1 and under one for every other cell type with more than 20 instances). The a222oi_1 has six inputs close together on li1, so their met1 landing pads collide. The global router also used 45 % of met1, the pin layer, and after the first iteration 105 mm of the 251 mm of wire lay on met1.

The antenna repair after detailed routing found one net each time and routed the whole design again, with a fresh pin access (260 to 310 CPU seconds). In two of the four runs checked that net had a jumper from the global route's repair, and the detailed router had not kept the jumper's hop to met4 (net _02547_ ran 153 um straight along met2). In the other two the detailed router had put a long run on a layer that the global route did not use (net _01048_ ran 80 um along met1 where its guide was on met3).

Global placement spent 16 to 22 rounds of its routability loop on a congestion estimate that it never met ("could not reach target"), although global routing later reported no overflow on any layer.

## Attempts
Every run is `make -f flow/Makefile WORK=build/flow_<run> NUM_CORES=4 finish` from commit f128247 with only `flow/` changed, timed by `/usr/bin/time` (CPU is user and system time), and read by `flow/figures.py`. The figures are from the routed layout. Other simulations shared the machine's 8 cores, so CPU time can vary by a few percent from run to run.

| Run | Change from the run above | Wall | CPU | Violations after each iteration | Reroute after antenna repair | Setup (ns) | Hold (ns) |
|---|---|---|---|---|---|---|---|
| base | none (utilisation 35 %, density 0.55, met1 adjustment 0.5) | 23 min 25 s | 4,220 s | 4,418, 2,013, 1,694, 307, 90, 24, 5, 5, 0 | yes | 0.168 | 0.088 |
| A | padding of one site, no a222oi_1, met1 adjustment 0.8 | 11 min 37 s | 1,763 s | 2,077, 246, 159, 2, 0 | yes (jumpered net) | 0.385 | 0.096 |
| B | met1 adjustment 0.9, a second antenna repair after global routing with a 20 % margin | 10 min 11 s | 1,556 s | 2,010, 231, 130, 0 | yes (jumpered net) | 0.160 | 0.098 |
| C | margin repair removed, global route's antenna repair by diodes only | 10 min 27 s | 1,580 s | 1,963, 245, 130, 0 | yes (met1 run) | 0.212 | 0.098 |
| D | routability-driven placement off | 8 min 31 s | 1,180 s | 1,903, 183, 87, 1, 0 | no | 0.123 | 0.099 |
| E | utilisation 40 %, density 0.60 | stopped after 13 min 30 s | | 1,905, 247, 140, 30, 29, 29, then 28 until stopped | | | |

Runs A to D end with 0 routing violations and positive slack at both corners. Run E was stopped in its 11th iteration, because its stubborn tiles iterations took 9 to 11 CPU minutes each without removing a violation.

Before the full runs, single settings were tried on one placement by global routing and two detailed routing iterations in a standalone OpenROAD session (`build/exp`, not committed).

| Placement | Setting | After first iteration | After second iteration | Pin access CPU |
|---|---|---|---|---|
| base | as in the flow | 4,418 | 2,013 | 5 min 25 s |
| base | padding of one site by detailed placement | 3,805 | 1,484 | 1 min 40 s |
| base | met1 adjustment 0.8 | 3,102 | 942 | |
| base | padding and met1 adjustment 0.8 | 2,850 | 823 (442 at a222oi_1) | |
| A | met1 adjustment 0.8 | 2,117 | 205 | |
| A | met1 adjustment 0.9 | 2,000 | 175 | |
| A | clock routing from met2 instead of met3 | 2,031 | 215 | |

The 20 % margin of run B found 12 more nets but not the one that failed, because that net's global route, with its jumper, was well inside the limit. Clock routing from met2 made no difference and was not kept. A lower utilisation (25 %, density 0.45) had already been tried on the earlier logic and was no faster (21 minutes, 62 CPU minutes, 4,297 violations after the first iteration).

## Fix
The flow keeps the settings of run D (`flow/config.mk`, `flow/fastroute.tcl`, `flow/grt_antenna.tcl`):

| Setting | Value | Reason |
|---|---|---|
| `DONT_USE_CELLS` | sky130_fd_sc_hd__a222oi_1 | a third to a half of the violations after the second iteration sat at its 144 cells |
| `CELL_PAD_IN_SITES_GLOBAL_PLACEMENT`, `CELL_PAD_IN_SITES_DETAIL_PLACEMENT` | 1 | pin access 5 min 25 s to 1 min 40 s of CPU on one placement, fewer met1 violations |
| `GPL_ROUTABILITY_DRIVEN` | 0 | global placement 113 s to 60 s of CPU, violations after each iteration no higher |
| met1 adjustment in `fastroute.tcl` | 0.9 (was 0.5) | 4,418 to 3,102 violations after the first iteration at 0.8, a seventh fewer at 0.9 than at 0.8 after the second |
| `PRE_GLOBAL_ROUTE_TCL` | `grt_antenna.tcl` | the global route's antenna repair inserts diodes only, because the detailed router does not keep jumpers |

`signoff sim signoff/halsum.toml flow --corner tt` on commit 1ce48f7 took 8 min 21 s and 1,142 CPU seconds on 4 threads, against 23 min 25 s and 4,220 s for run base. It gave the figures of run D: setup slack 0.123 ns (slow corner), hold slack 0.099 ns (fast corner), 0 routing violations, 9,111 cells and 1,302 flip-flops, with no reroute after the antenna repair.

Without a222oi_1, synthesis maps the same logic to a22oi_1 and nand2_1 (9,111 cells in run D against 8,925). OpenSTA's vectorless power estimate rose from 12.7 to 20.3 mW at the slow corner and from 18.4 to 29.2 mW at the fast one. The synthesised netlist alone, with no wires, shows the same rise (7.9 to 13.9 mW at the slow corner, xnor2_1 alone from 0.6 to 2.0 mW), so it comes from the netlist and not from the layout. That estimate bounds nothing.

## Open
A net can still fail the antenna check after detailed routing when the detailed router moves a long run to another layer than its global route, as in run C. The stock flow then repeats pin access and routing, which adds 260 to 310 CPU seconds (about 24 CPU minutes in all). No setting of the global route predicts that move.

About 40 % of pin access's CPU time is spent in malloc and free (perf on one pin access run). Preloading the machine's jemalloc cut that run from 98.6 to 81.0 CPU seconds, but it changes the tool's environment rather than the flow's settings, so it was not adopted.

## Earlier runs
With the platform's settings (core utilisation 40 %, placement density 0.60, global routing adjustment 0.2 on every layer) the flow took 22 min 53 s on 2 cores (2,488 s of CPU), and the detailed router began with 4,178 violations. Core utilisation 35 %, placement density 0.55 and adjustments of 0.5 on met1 and 0.3 on met2 brought that to 2,934 violations and 19 min 44 s (2,116 s of CPU) on commit 677f209, and `signoff sim signoff/halsum.toml flow --corner tt` took 21 min 1 s (2,277 s of CPU) on commit e82aa69.

Under `signoff run` nproc reports one core, because signoff sets OMP_NUM_THREADS=1 for every tool it starts and nproc honours it. The clean-clone CI run of commit b63e364, whose flow took its threads from nproc, routed on one thread and was still in pin access 25 minutes after global routing. The flow now runs on a fixed 4 threads. On commit f76521d it took 15 min 32 s (41 CPU minutes) with the same figures as on 2 threads.

Routing signals from met2 up (`MIN_ROUTING_LAYER` = met2) left met1 to pin access but crowded met2. The first iteration ended with 21,738 violations, 10,599 of them shorts on met2, and the run was stopped.
