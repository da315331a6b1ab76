# Clock tree: duty cycle and skew

clkbuf takes the shaper's out and drives cke (slicer_e), cko (slicer_o and the demux's ckb) and ck4ref (the demux's ck). It has two stages on each side, and weak cross-coupled inverters (0.42/1.39 µm) between the two middle nodes hold them in step.

| Device | n/p (µm) | Reason |
|---|---|---|
| even inverter, in to a | 2.5/5.0 | drives the cke and ck4ref drivers, wide n so that cke rises early |
| cke driver | 2/8.6 | slicer_e clock and 12 fF of wire, wide p so that cke rises early |
| ck4ref driver | 2/6.6 | demux ck and 12 fF of wire |
| pass gate, in to o | 1.0/3.3 | always on, stands in for the even inverter so that cko is the complement of cke |
| cko driver | 2.4/5.3 | slicer_o clock, demux ckb and 12 fF of wire, narrow p so that cko rises late |

Each slicer samples on the rise of its own clock, so the rise of cko must come exactly one UI after the rise of cke. The shaper's out is high for about 48.5 % of the period with the real strobe copy ahead of it, because the copy's two followers differ in swing. With equal rise and fall delays in the tree, cke was high for 48.5 % and cko rose about 35 ps early. The even side is therefore biased toward a fast rising cke and the odd side toward a slow rising cko. On the strobe block bench, with 30 mV of offset at the followers, cke is then high for 50.0 to 50.8 % and cko for 50.4 to 50.9 % of the period at ss and ff (strobe-sampling-point.md).

Note that the slicer block bench prints clkbuf_skew_ps as the gap from the rise of cke to the fall of cko, with the tree driven by a square wave. It reads 9.7, 11.7 and 6.9 ps at tt, ss and ff, and with the rising-edge bias that gap is no longer the odd sampling instant's offset.

## Former tree

The first tree was four stages on the even side and a pass gate and three stages on the odd side, with keepers at every stage. With P/N = 2 its rising edges were slower than the falling ones, and the two sides collected different mixes of them, so cko rose 1046 ps after cke at tt and the odd slicer sampled 0.046 UI late. P/N = 3.3 and a narrow first even-side inverter, matched to the pass gate, brought the skew under 3 ps. That tree took 280 ps at tt and 381 ps at ss, which by itself spread the sampling point 0.17 UI from ss to ff, so it was replaced by the two-stage tree above.
