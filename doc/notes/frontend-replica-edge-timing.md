# Front end: replica edges against the echo's

The residual echo over the whole UI is set by how closely the copy's output follows the stage's output through each local edge. The settled levels are matched by the echo weight, so what remains at a transition is a difference of timing or shape between echo_dac's current into the copy and txdrv's current into the pad, or between the two receiving networks.

## How it was measured
A scratch bench in the run folder drove mux4, predrv, txdrv and echo_dac with the txdrv block deck's words (PRBS7 after 64 ns), into the channel with a silent 50 Ω far end and the front end, with 10 fF at each follower output. A second copy of the same set-up fed the copy's input with exactly a quarter of txdrv's pad current (a current-controlled source on the pad current), with an idle echo_dac left on the copy's input for its capacitance. Comparing the two separates the drivers from the receiver. The zero crossings of the stage output (tout) and the copy output (cout) were compared edge by edge, and the slicer input was folded on the UI over 60 bits to give the largest distance from the mean at each of 64 phases. Echo code 45 was used at tt, as the lane's training found.

| tt, schematic | copy minus stage crossing, echo rising | echo falling | residual over the UI |
|---|---|---|---|
| real echo_dac, 25 fF MIM at the copy input | +5.8 ps | -7.0 ps | 14.9 mV |
| quarter of the pad current, 25 fF MIM | +2.8 ps | +2.6 ps | 16.5 mV |
| real echo_dac, no MIM | +3.9 ps | -8.9 ps | 13.4 mV |
| quarter of the pad current, no MIM | +0.8 ps | +0.8 ps | 9.5 mV |

The receiver's own lag was the MIM (see frontend-copy-pad-side.md). What remains with the real echo_dac is a crossing error that changes sign with the edge's direction, so the replica's pulses are about 13 ps shorter than the echo's. No filter in tia, tia_copy or s2d can correct that, because it is a duty-cycle difference and not a delay. At ss, where the lane's weight is about 0.85, the copy fed the exact current lagged by 2.5 ps, and the real echo_dac added a crossing error of +8.6 and -9.9 ps.

## Cause
With both drivers working into fixed nodes at VDD/2 and their currents low-passed at 30 ps, echo_dac's current (inverted and scaled) crosses 4.4 ps after txdrv's on a rising pad edge and 9.8 ps before it on a falling one (tt). predrv's two pairs cross at almost the same instant (dp and dn 6.1 ps and pp and pn 6.3 ps before the pad on a rising edge), at 0.84 V and 0.89 V. At that level both switches of every steering pair are nearly off, and txdrv's sink tail falls from 0.68 V to 0.15 V during the edge (echo_dac's to 0.26 V). The NMOS and PMOS pairs recover at different speeds. In txdrv a pad one comes from the PMOS source, while in echo_dac, which inverts the data by taking the other pair's gates, the matching part of the replica comes from the NMOS sink. The two drivers therefore get opposite pulse-width errors.

| Gate drive of txdrv and echo_dac at tt (fixed output nodes) | replica minus pad crossing, rising / falling |
|---|---|
| predrv as drawn | +4.4 / -9.8 ps |
| predrv, echo_dac tail wire estimates at 0.75 fF | +4.3 / -10.3 ps |
| predrv, echo_dac sink on dn and dp and source on pn and pp, drains exchanged | +9.3 / -8.7 ps |
| ideal 40 ps ramps, both pairs crossing at 0.9 V | +5.7 / -4.0 ps |
| ideal ramps, both pairs crossing at about 1.1 V | +2.7 / +1.6 ps |
| ideal ramps, both pairs crossing at about 0.7 V | +10.6 / -8.7 ps |
| ideal ramps, dp and dn at 1.1 V, pp and pn at 0.7 V | +6.1 / -6.1 ps |

When both pairs cross high, every NMOS pair makes before it breaks and every PMOS pair breaks first, in echo_dac as in txdrv, and the difference of pulse widths falls to about 1 ps.

## Open
The fix lies in predrv, which tia, tia_copy and s2d can't reach. Its four outputs should cross at about 1.1 V on both edges, each output rising about 4 ps earlier and falling about 4 ps later than now, in place of the present skew of x1 and y1 that lengthens a one. txdrv's own pulse width (txdrv_one_width_ps) and the write eye must be checked again after such a change, because that skew was placed there for them. Until then the residual over the whole UI stays above 12 mV at some corners (lane-echo-residual.md).

## Later runs
A second bench of the same kind, built afterwards for the predrv attempt, found the opposite dependence on the crossing level: with ideal ramps the replica's pulse-width error was +1.0 ps for crossings at 0.7 V and +19.1 ps at 1.1 V, and every real predrv sizing that raised the crossings made it larger. The rows of the ramp table above for 0.7 V and 1.1 V therefore disagree with that bench, and the advice to cross high was not followed. Lowering the crossings to about 0.7 V matched the pulse widths within 2 ps at every corner, yet the lane's residual over the whole UI rose, because the receiver adds an edge error of its own and echo and replica differ by a delay as well (``doc/notes/tx-predrv-pulse-width.md``).
