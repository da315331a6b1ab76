# Demux: device count

The demux has 75 MOSFETs, down from 178. The first cut built every stage from a static master-slave flip-flop with keepers (16 devices each, ten of them) behind four local clock inverters, and the lane evaluates every one of those devices at each time step. The new cell keeps the ports, the function and the timing contract, and stores data on dynamic nodes that are rewritten at least every 2 ns.

## Design

Four blocks make up the cell.

- Divider. A pass-gate master-slave toggle clocked directly by ck and ckb, with the NOR for rst ahead of the master. Its slave drives ck4b, and ck4b drives ck4, the one shared clock buffer for the internal latches and the port. ck4 rises about 200 ps after a rising edge of ck at tt.
- Even flip-flop. A pass-gate flip-flop on ckb samples de in the middle of its 2 UI, as the first cut did. Its output, even, then overlaps do by about 1.8 UI, and the rising edge of ck4 falls inside that overlap.
- Word register. Clocked-inverter (C2MOS) latches on ck4 and ck4b. q2 and q3 take even and do through a latch open while ck4 is low and one open while ck4 is high, which is a flip-flop on the rising edge. q0 and q1 need the previous pair, so a third latch, open while ck4 is high, holds it from the falling edge of ck4. Two inverters (even_b, odd_b) set the polarity of the paths with two latches.
- Outputs. Every q is driven by a static inverter, so that no output floats.

ck4b is one inverter ahead of ck4, about 60 ps at tt. Clocked inverters are used because a chain of them can't race through that overlap: while ck4 and ck4b are both high, every latch can only pull down, and while both are low every latch can only pull up, so the next latch in the chain can't follow a change. Pass-gate latches would need matched phases to be safe.

ck and ckb each see 4.2 um of pass-gate width. That is about the load of the first cut's input inverters, so the clock tree's skew stays where it was tuned (see the table below).

| Group | First cut | Now |
|---|---|---|
| Clock inputs | 8 (two inverters on each of ck and ckb) | 0 |
| Divider and reset | 20 | 11 |
| ck4 drivers | 6 | 4 |
| Even and odd retiming | 80 (five flip-flops) | 8 (one flip-flop) |
| Polarity inverters | 0 | 4 |
| Word register | 64 (four flip-flops) | 48 (ten latches and four output inverters) |
| Total | 178 | 75 |

## Reset

rst is synchronous, so ck and ckb must run while it is asserted. The NOR sits ahead of the divider's master, so release takes effect at a rising edge of ck. Assertion takes effect at the next edge of ck, and if rst rises while ck is low, the reset bypass below lets ck4 rise early once. While rst is high, ck4 stays high (the first cut held it low), so the first latch of q0 and q1 keeps following its input. After release, the first edge of ck4 is a falling edge, and the word after the next rising edge is already valid. You can release rst in either phase of ck. Runs with release at 4.1, 4.7, 5.1 and 5.4 ns at tt all gave eight correct words from the first rising edge.

A minimum NMOS driven by rst holds the divider's slave open during reset. Without it, the slave's storage node floats at the operating point and ck4 can start low. The note on floating nodes at the operating point gives the details.

## Results

Schematic runs of the slicer block bench (bench/blocks/slicer.sp), with the first cut's figures from the same bench for comparison:

| Figure | tt | ss | ff |
|---|---|---|---|
| demux_ok | 1 | 1 | 1 |
| demux_power_mw | 0.073 | 0.068 | 0.078 |
| demux_power_mw, first cut | 0.187 | 0.173 | 0.203 |
| clkbuf_skew_ps | 0.10 | 1.33 | 1.70 |
| clkbuf_skew_ps, first cut | 0.15 | 1.41 | 1.72 |
| slicer_clk_q_ps | 285.0 | 378.6 | 211.4 |
| slicer_clk_q_ps, first cut | 286.7 | 380.8 | 212.6 |

The following margins were measured at vdd/2 on the waveforms of the bench's PRBS run, written out from a copy of the deck. A flip-flop clocked by ck4 downstream sees q3..q0 change within the window below after the ck4 crossing at the port. Its hold margin is the earliest change, less its own hold time and any clock insertion delay on ck4 behind the port. Its setup margin is 4 ns less the latest change.

| Timing | tt | ss | ff |
|---|---|---|---|
| q3..q0 change after ck4 rises | 104 to 122 ps | 149 to 166 ps | 75 to 95 ps |
| First cut, earliest change | 96 ps | 129 ps | 78 ps |
| Setup margin for a flip-flop on ck4 | 3.88 ns | 3.83 ns | 3.91 ns |
| ck4 rise after ck rise | 203 ps | 262 ps | 158 ps |
| de at the even flip-flop, setup / hold | 679 / 1251 ps | 556 / 1372 ps | 771 / 1164 ps |
| Inputs of the word register, least setup / hold | 864 / 896 ps | 854 / 834 ps | 883 / 934 ps |

Over the run, no q changed anywhere except in that window after a rising edge of ck4.

One lane run at tt (both directions, echo weight 47, 180 ns) received 142 read bits with no error, at a read latency of 14 UI against 15 UI with the first cut. In that pair of runs it took 341 s of CPU time against 388 s with the first cut, so the demux change alone saves about 12 % of the lane's time.

## Limits

- The dynamic nodes hold for at most 2 ns. If the read strobe stops, the word register and the divider lose their state, so you must assert rst again after the strobe restarts. Word alignment is arbitrary after every reset anyway.
- The earliest output change after ck4 is 75 ps at ff with the bench's 2 fF on ck4, and 50 ps with 20 fF (words still right, no change outside the window). If des4to16 clocks its flip-flops through a clock tree behind the ck4 port, its insertion delay must be covered by hold buffering in that flow.
