# mux4: device count

mux4 now has 58 transistors instead of 120. The lane evaluates every MOSFET at every time step, so the flip-flops, the clock buffers and the window gates were replaced by latches and series transmission gates clocked straight from the pins. Ports, bit order and window timing at d are unchanged.

## Design

The four clock pins drive the latch and selection gates without buffers. ck0 and ck180 are complements, as are ck90 and ck270, so every transmission gate takes its two gate signals from a pair of pins and no local inverter is needed. You must drive each clock pin into 21 to 31 fF (the 6 fF wire estimate included), against about 2 fF before.

Each bit is held by latches that are closed, or see a stable input, for the whole of its window, and that reopen at least 1 UI after the window ends. Times are counted from the ck0 rise that launches the word.

| Bit | Latch open | Held until | Window at d |
|---|---|---|---|
| d0 | ck90 high, 1 to 3 UI | 5 UI | 3 to 4 UI |
| d1 | ck180 high, 2 to 4 UI | 6 UI | 4 to 5 UI |
| d2 | ck180 and ck270 high, 3 to 4 UI | 7 UI | 5 to 6 UI |
| d3 | ck180 high, 2 to 4 UI, then ck0 and ck270 high, 4 to 5 UI | 8 UI | 6 to 7 UI |

d3 needs two latches because it must be kept from the ck0 rise at 4 UI until after 7 UI, which is longer than one latch stays closed on these clocks. Its second latch is a clocked inverter, which also gives d3 the same polarity as the other bits at the selection gates. Every latch keeps its level with a weak inverter (L = 1 um) that the input gate overrides.

Each bit reaches the mux node through two series transmission gates, one for each clock of its pair. The gate that opens the window sits next to the mux node. The other gate has been on for 1 UI when the window opens, so the node between them already carries the bit and no stale charge reaches mux. Both data edges at d are still triggered by a window opening.

Three inverters follow the mux node. The first two have L = 0.28 um, which keeps the window latency of the flip-flop version, so the write strobe phase that the lane sets for it still falls at the centre of the write bit. The PMOS of the first inverter (1.08 um) sets equal high and low times at d.

| Function | Flip-flop version | Latch version |
|---|---|---|
| Clock buffers and load copies | 20 | 0 |
| Retiming | 64 | 36 |
| Window gates | 24 | 0 |
| Selection | 8 | 16 |
| Output buffer | 4 | 6 |
| Total | 120 | 58 |

## Capture timing

d1, d2 and d3 are captured on the ck0 rise that launches the next word, and d0 on the ck90 fall at 3 UI. In the flip-flop version d0 and d1 were captured on the ck180 rise at 2 UI. Because the capture edge now reaches the gates without a buffer, the hold time needed is smaller than before, and the 80 ps that the schematic asks of the serialiser keeps a margin at every corner. The data must settle within 2.5 ns of the launching ck0 rise. At ss, data that settles 2.75 ns after the rise still gives no error but moves the d0 window by 18 ps.

The table gives the data delay after the ck0 crossing at the pins, from runs at 150, 40, 0, -20 and -50 ps.

| Corner | Delay with errors | Lowest delay without errors | Lowest delay that leaves the edges at d unchanged |
|---|---|---|---|
| tt | -50 ps | -20 ps | 40 ps |
| ss | -50 ps | -20 ps | 40 ps |
| ff | -20 ps | 0 ps | 40 ps |

## Results

The txdrv block bench was run on the schematic with both versions of mux4. Its other figures are the same for both.

| Figure | tt before | tt now | ss before | ss now | ff before | ff now |
|---|---|---|---|---|---|---|
| txdrv_mean_ua | -62.8 | -60.5 | -35.2 | -44.8 | -75.1 | -73.3 |
| txdrv_one_width_ps | 998.1 | 999.1 | 1006.2 | 1001.3 | 998.3 | 999.3 |
| echo_dac_mean_ua | -12.5 | -13.2 | -1.0 | 1.2 | -32.0 | -32.6 |
| tx_power_mw | 6.94 | 6.81 | 6.38 | 6.26 | 7.52 | 7.37 |

A PRBS7 run of the tx level checked every serial bit at d over 22 words at each corner, with the words launched 150 ps after each ck0 rise through 100 ohm and 50 ps edges, and ck180 and ck270 high at t = 0. No bit was wrong. The window start is the mean crossing of d at VDD/2, counted from the launching ck0 crossing. The spread covers every edge at d, and the eye width is the part of the UI in which the lowest one lies above the highest zero.

| Corner | d0 window | d1 window | d2 window | d3 window | Rise minus fall | Spread | Eye width |
|---|---|---|---|---|---|---|---|
| tt | 3.368 ns | 4.368 ns | 5.367 ns | 6.367 ns | -1.4 ps | 3.3 ps | 0.998 UI |
| ss | 3.472 ns | 4.474 ns | 5.472 ns | 6.471 ns | -5.8 ps | 8.9 ps | 0.997 UI |
| ff | 3.286 ns | 4.285 ns | 5.285 ns | 6.285 ns | 1.0 ps | 1.9 ps | 0.999 UI |

The flip-flop version gave d0 windows of 3.366, 3.463 and 3.297 ns and spreads of 8.9, 13.3 and 9.8 ps in the same run. The eye at d is full swing at every corner.

The notes on the mux4 hold time and on its slow output node describe the flip-flop version. Their tables no longer apply to this cell.
