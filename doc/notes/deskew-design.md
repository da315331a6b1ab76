# Deskew cell: design and attempts

## Numbers first
The range must be at least 1.9 ns at ff, where gates are fastest, and no step may exceed 100 ps at ss devices, 1.71 V and -40 C, where they are slowest. Scratch chains of the kit's smallest inverters (0.42/0.63 µm) with a tap switch's junctions on every node gave a pair delay of 53, 73 and 108 ps at ff, tt and ss_cold, and 102 ps at ss. The slow-to-fast ratio is 2.0, so 63 equal steps can meet both limits only between 30 and 50 ps at ff. A tap every pair gives a step of one pair, which is already 108 ps at ss_cold, and the range needs only about 40 pairs at ff.

The cell therefore has 32 taps, one every pair of L = 0.18 µm units (70, 96 and 140 ps a pair at ff, tt and ss_cold in the scratch chain), and c0 adds about half a pair in front of the chain with one pair of fast units. Steps alternate between that half step and the rest of the pair, so the range is 31.5 pairs (about 2.2 ns at ff) and each step stays near 70 ps at ss_cold. The slow units also halve the number of toggling nodes, which keeps the power near 0.4 mW.

## Glitch-free code changes
The taps hold up to three strobe periods at once, so retiming the code on the output's falling edge alone does not help: the new tap can be high at that moment, and a runt pulse follows. The cell registers the code on the falling edge of out, and a change between the registered and the applied code sets a hold latch. While hold is set, the second rank's switches are off and a PMOS pulls the selected node high, so out stays low, and the applied code latches are open. The set is stretched by four long-channel inverters over the selector's settling. The hold latch is cleared by a pulse at the next falling edge of the new tap, taken from an ungated copy of the second rank, so the next rising edge of out comes from the new tap after a whole low phase. A change costs one or two strobe periods, which the centring step discards anyway. c0 moves the start of the chain only while both half-step paths are high, so that switch never makes an edge of its own.

## Attempts
1. 64 taps of minimum units, one pair a step (scratch run at tt, before commit 37a0324): the step was 73 ps at tt, which is about 108 ps at ss_cold from the scratch chain. Not met, so the structure was changed as above.
2. 32 taps with the half step, first sizes (scratch runs of codes 0 to 3): the steps at ss_cold were 88.5 and 54.7 ps, but rise and fall differed by 37 ps at tt and 78 to 111 ps at ss_cold, because the output driver's inverters are not paired and the selected node was heavier than the group node that it pairs with.
3. X1's PMOS from 0.84 to 1.26 µm and OUT's from 8 to 11 µm (commit 37a0324, `bench/deck.py` at tt and ff): rise less fall was -8 to -15 ps at codes 0 to 15, but every group of eight taps added about 50 ps at tt. The first-rank select lines were shared by all four groups, so one tap in every group drove its group node, and every such tap upstream of the selected one slowed its rising edges more than its falling ones. The step across each group boundary was 139 ps at tt.
4. One first-rank switch on at a time, gated by the group (commit 543263a, `bench/deck.py` at tt and ff): codes 0 to 44 at tt and 0 to 19 at ff are clean, with steps of 61 and 35 ps at tt and 45 and 25 ps at ff and rise less fall of -13 to -20 ps. Above those codes the half step moves one edge only, and the step, monotonic and rise-fall rows fail (datasheet, Deskew). A 24 ns scratch run at ss_cold with code 63 held from power-up found the selected tap's high pulse shrinking to about 0.6 ns without reaching mid-supply at the selector: the selected tap's minimum unit drives its switch, the group node's eight switches and 4 fF of wire, and at 1.71 V and -40 C it rises far more slowly than it falls.

4. Hold latch removed (commit c704d16). The short deck at ss (commit 543263a's cell, held codes from each cell's taps) put the rising delay about 700 ps after the falling one at code 0 and the odd codes 72 ps before the even ones, so the cell was broken at the locked slow corner too, and the model's table could not be built there. The change detector, hold latch, clear pulse and applied-code latches were removed: the code register on out's falling edge now drives the decoders directly, and the half step's own latch takes the registered c0. A one-code step then switches about 0.3 ns after out falls, when the old and the new tap are both low, because adjacent taps lie at most one step (under 0.1 UI) apart. Jumps over many codes are not protected. The cell went from 869 to 696 devices. Short deck (``bench/blocks/deskew.sp``, commit c704d16, schematic): steps alternate 61/35 ps at tt and 85/50 ps at ss, largest 0.075 and 0.097 UI, rise against fall 14.7 and 8.6 ps, power 0.58 and 0.53 mW, shortest pulse 43.7 and 47.2 % over the steps 0 to 1 to 2.

## Measuring every code
The sweep of every code on a running strobe (``bench/deskew_sweep.sp``, ``make deskew-sweep``) takes about 25 CPU minutes a corner, and the model needs the table at every corner of every lane run. ``bench/blocks/deskew.sp`` holds one cell at code 0 and one at code 1 from power-up, takes each output's delay, and adds each tap's delay along the chain against tap 0 (rising and falling), so every code's delay comes from one 12 ns run of two cells. It assumes that the selector passes every tap alike. At tt on the cell of 543263a that gave the sweep's delay at codes 0 and 1 exactly and 17 ps (rising) and 42 ps (falling) more from code 4 on, a constant offset that comes from tap 0, whose edge through the half-step switch is slower than the others'.

## Open
- Rise against fall is 14.7 ps at tt against 10 ps after four attempts. The output driver's three inverters (X1, X2, OUT) are not a matched pair, and the difference grows along the first taps.
- The one-edge half step of the cell with the hold latch came with code changes on a running strobe. The cell of c704d16 was stepped from 0 to 1 to 2 only, and the sweep of every code was not rerun on it.
- Jumps over many codes on a running strobe are not protected against short pulses.
- The selected tap carries the group node. A tap buffer, or an AND-OR first rank in which every tap sees one gate, would keep every tap's load equal.
- The short deck's measurement is ngspice control code and has no test of its own on a stand-in cell.
