# Lane: residual echo above 12 mV

The residual local echo at the slicer input, with the far end and the neighbours silent, is held to 12 mV at the sampling instant. The lane misses it at the typical corner. Each attempt below is a lane bench run on the schematic netlists.

## Attempt 1: weight from codes 0 and 63

The lane script ran the far-end-silent lane at codes 0 and 63, interpolated the sampled slicer input linearly in the code, and chose code 49. The residual was 26.1 mV at the sampling instants (35.0 mV over the whole UI).

A least-squares fit of the sampled residual on the local bits at lags 0 to 13 UI showed one large term at the lag of the main echo. A rerun with the channel replaced by a lumped 50 ohm termination and its 200 fF pad gave 17.9 mV from that one term alone (-16.6 mV per bit), so the chosen code was off. The converter compresses the full echo at code 0, so a straight line from code 0 to code 63 crosses zero about two codes low.

## Attempt 2: weight from codes 40 and 56

The two search runs now sit either side of the nominal code 47, where the residual is small and linear in the code. The search chose code 48 and the residual fell to 20.7 mV at the sampling instants (29.4 mV over the UI), from `signoff sim signoff/halsum.toml lane --corner tt`.

The same fit on the run through the channel leaves a tail after the main echo of about +6.9, +4.4 and +3.5 mV at lags 1 to 3 UI and -2 mV at lags 5 and 6 UI. The lumped termination shows no tail. The tail is the channel's own near-end echo. The first channel fit put 4 dB at 500 MHz into a 2 ns line almost entirely as series resistance (3.6 ohm at DC, 36 ohm of skin resistance at 500 MHz), so the line's characteristic impedance rises well above 50 ohm below a few hundred MHz, and the pad voltage after a local current step creeps up over several nanoseconds. A single-weight replica copies only the step, so it cannot cancel that tail.

## Attempt 3: channel refit to a stated trace

The channel was refitted from a stated geometry and material (a 5 mil, 1 oz copper stripline in FR4 with epsilon_r 4.0 and tan delta 0.02, see doc/notes/channel-model.md), with no value chosen for the slice's figures. It needs 92 cm (6.15 ns) for 4 dB at 500 MHz, and its characteristic impedance stays within 1.6 % of 50 ohm above 50 MHz, against 13.8 % for the first fit. The lane at the typical corner then chose code 45 and gave 6.1 mV at the sampling instants and 18.3 mV over the whole UI. The figure at the sampling instant meets 12 mV. The figure over the whole UI, which a read phase that places local transitions at the sampling instant would see, does not, and stays open.

## Attempt 4: copy without its input capacitor

The residual was taken apart edge by edge in a scratch bench of the transmit path, channel and front end (frontend-replica-edge-timing.md). Two causes act at the local transitions. The copy lagged the stage by 2.7 ps at tt, because its 25 fF MIM counted echo_dac's capacitance a second time. echo_dac's current also ends each replica pulse about 13 ps short against txdrv's, with the replica 3 to 4 ps early on average at every corner, which comes from predrv and the two drivers and not from the front end. The MIM's lag had been hiding part of the drivers' early average.

Commit 0729134 removes the MIM and sizes the copy's reference so that the block deck's echo_replica_diff_pct holds at every corner (0.16, 2.00 and 2.62 % at tt, ss and ff). The lanes below are `signoff sim signoff/halsum.toml lane --corner C -j 1` on that commit, schematic.

| Corner | Trained code | At the sampling instant (mV) | Over the whole UI (mV) | Before (mV, instant / UI) |
|---|---|---|---|---|
| tt | 46 | 8.4 | 17.4 | 7.4 / 16.1 |
| ss | 44 | 6.4 | 13.8 | 6.9 / 16.4 |
| ff | 48 | 4.6 | 21.4 | 5.5 / 12.4 |

The residual at the sampling instant meets 12 mV at every corner. Over the whole UI it improved at ss and got worse at tt and ff, where its largest value now sits 18 to 20 sixty-fourths of a UI after the sampling instant, on the local transitions. Without the MIM the copy follows its own input current within 1 ps, so the drivers' early replica now shows in full: in the scratch bench at ff the copy crossed 1.7 ps early on rising echo edges and 8.3 ps early on falling ones, against 0.6 ps when fed an exact quarter of txdrv's current. Putting the lag back into the copy would fail the block deck's replica step at ss, which holds the receiver alone. The residual over the whole UI stays above 12 mV until predrv gives both drivers the same edges (frontend-replica-edge-timing.md). The best figures so far are 16.1 mV at tt (attempt 3), 13.8 mV at ss and 12.4 mV at ff (before this attempt).

## The trained read phase at ss

With the deskew in the strobe path and the read phase trained (release run of commit c58ebef, extracted front end), the lane at ss samples 0.041 UI after the middle of the read eye, where it sampled 0.095 UI after it with the fixed strobe path. The echo step froze w = 44 against the model's best of 43 at that phase, and the residual at the sampling instant is 12.98 mV against 12 (13.7 mV over the whole local UI). The sampling instant moved within the local UI, and the residual over the UI, which this note's earlier attempts could not bring under 12 mV, now sets the residual at the instant too. No attempt has been made at this corner since. The row stands in signoff/pending.

## Residual at ss with the trained read phase

The far-end-silent lane alone was run on held codes (`bench/lane.py --corner C --dir RUN --jobs 1 --held-codes w=W,os_e=E,os_o=O,deskew=D --write-bits FILE`), with the trims, deskew code and write bits of the CI lanes of commit b63e364 (schematic, tia, tia_copy and s2d extracted). The design was that of f76521d. The weight alone moves the residual at ss, and exactly one code meets 12 mV there.

| Corner, codes held | w | At the sampling instant (mV) | Over the whole UI (mV) |
|---|---|---|---|
| ss, deskew 11, os_e 11, os_o 11 | 42 | 13.17 | 19.06 |
| ss | 43 | 9.41 | 15.82 |
| ss | 44 (trained) | 12.98 | 13.70 |
| ss | 45 | 18.15 | 18.88 |
| tt, deskew 24, os_e 3, os_o 4 | 46 (trained, CI) | 5.42 | 16.19 |
| tt | 47 | 9.87 | 15.31 |
| ff, deskew 15, os_e 5, os_o 4 | 50 | 3.71 | 22.35 |
| ff | 51 (trained, CI) | 6.94 | 21.52 |

### Where the residual comes from
A least-squares fit of the 40 sampled values on the local bits (a script in the run folder) separates the residual at ss into terms. One code moves the present bit's term by 4.50 mV and every other term by less than 0.1 mV. The present bit's term crosses zero at w = 42.9. The terms that the weight cannot reach are the previous bit (+2.4 mV), the line's slow near-end tail at the next three lags (+1.5, +1.2 and +1.2 mV) and the next bit (+0.5 mV), and together they leave about 8 mV in the worst pattern of the run.

Fitted at every 1/32 UI, the replica's step at the slicer crosses half way 0.56 UI before the sampling instant at ss, and the next one 0.44 UI after it (0.63 and 0.37 UI at tt, about 0.8 and 0.2 UI at ff). The slicers therefore sample near the middle of the local UI, and the figure is set by the weight, not by a local transition. The earlier section's reading, that the residual over the UI now sets the residual at the instant, does not hold.

Three things put the trained weight one code high at ss:

- The echo step counts only bits equal to both sent neighbours. On those bits the previous bit's +2.4 mV adds to the present bit's term, so on the transistors the steady bits balance at w = 43.56, against 42.9 on every bit. The final dither then runs between 43 and 44, and the rounded mean of 43.5 is 44.
- The model samples half a UI away from the lane. The model launches the memory on its own ck0 grid, while the lane launches it 1.5 UI after a ck0 rise, so the model sampled 216 ps after the start of the local bit at ss against 718 ps in the lane (266 against 773 ps at tt, 362 against 894 ps at ff). The logic was trained on a point of the local UI that the lane never samples.
- At the lane's own sampling point the model balances the echo at w = 43.74 on every bit, against 42.98 on the transistors (45.84 against 45.46 at tt, 49.92 against 50.01 at ff). At ss, 0.16 code of the difference is echo_dac's own bend: the txdrv deck at code 43 (`bench/deck.py bench/blocks/txdrv.sp --corner ss --param wcode=43`) gives 417.19 µA against 415.61 µA on the model's straight line through code 47. A further 0.12 code comes from the drivers' edges: in a copy of that deck in the run folder that writes both currents, into the deck's loads, echo_dac's current stands 0.29 % above its settled ratio to the pad current 0.7 UI after an edge, where the model assumes ideal steps. The remaining 0.5 code (1.1 %) was not found. Moving the pad and copy loads of that deck to the lane's DC level of the line (0.879 V) changed the ratio by 0.05 %.

### Attempt 1 at ss: round the final dither by every bit's decisions
Cause: the first item above. Change (commit 9346b7f, and 162542d, which keeps a running sum of the agreements in place of a tree over the leans and picks the same codes): the echo step also counts the agreements with the sent bit on every bit in each update window, and at freeze a fractional mean of the last 8 codes is rounded down when fewer than half of those 8 windows' decisions agree and up when more than half do. The frozen code therefore stays one of the two dither codes, so bits sampled in a local transition still cannot move the search (S2). The unit bench `echo_tb` gained three cases with a previous-bit term of ±2.4 mV, which ask for the exact code, and the rounded mean fails two of them. The logic bench passes its 84 runs. The routed logic of 162542d (`make flow`, 36 min on 2 threads) has 8,925 cells and 1,302 flip-flops against 8,836 and 1,239 in the CI run of b63e364, and no routing violations. Its worst setup slack is 0.168 ns at the slow corner and 1.584 ns at the fast one (0.353 and 1.637 ns before), on the register read path from reg_addr_i to reg_rdata_o, and its worst hold slack 0.238 and 0.088 ns (0.275 and 0.101 ns before).

On the model with the parameters of the CI lanes of b63e364 and the model's old local phase, the trained codes are 46 at tt, 44 at ss and 50 at ff, against 46, 44 and 51 before. The held runs above give 5.42, 12.98 and 3.71 mV for those codes. On the stated parameters of `tests/cases/model/` the code at tt is 45 against the model's best of 45 (46 before). The byte's cases fail as before (3 of 8). In `skew_tt.case` bit 5 stays two codes off and bits 0 and 4 come to the model's best, and in `skew_ff.case` bit 4 comes within one code while bit 2 moves from one to two codes off (`byte-echo-weight-crosstalk.md`).

### Attempt 2 at ss: train the model at the lane's local phase
Cause: the second item above. Change (commit 9346b7f): `bench/lane.py` runs the model with `+strobe_phase_ui` equal to the lane's memory launch after its own ck0 grid (0.5 UI, plus any `--read-phase`). The model then samples 716, 766 and 862 ps after the start of the local bit at ss, tt and ff. The trained codes stay at 44, 46 and 50, the model's best code at ss becomes 44 (43 before), and the model's eye height agrees with the transistors' within 1.1, 2.8 and 0.5 % at tt, ss and ff (2.0, 9.2 and 4.1 % in the CI lanes of b63e364).

The whole lane on commit 9346b7f (`bench/lane.py --corner C --dir RUN --jobs 2` at ss and `--jobs 1` at tt and ff, schematic with tia, tia_copy and s2d extracted). The model built from 162542d trains the same codes and sends the same write bits on these runs' parameters. Every other row of `signoff/halsum.limits.toml` that these runs print held at all three corners, apart from s3_echo_residual_ui and the stretch energy row as before.

| Corner | Codes (w, os_e, os_o, deskew) | At the sampling instant (mV) | Over the whole UI (mV) | model_eye_error_pct | Errors |
|---|---|---|---|---|---|
| tt | 46, 4, 4, 24 | 5.41 | 16.53 | 1.10 | 0 |
| ss | 44, 13, 13, 11 | 12.95 | 13.98 | 2.83 | 0 |
| ff | 50, 4, 4, 15 | 3.68 | 21.29 | 0.49 | 0 |

The residual at ss still misses 12 mV. The logic now rounds towards the code that is best on every bit, but it can only find the code that the model makes best, and at ss the model puts that code 0.76 code higher than the transistors do. The lane meets 12 mV at ss only at w = 43, so the model must match the transistors' balance within about 1 %. The next step lies in the txdrv block deck, which should print echo_dac's current at the codes around the trained one, and the drivers' currents a fraction of a UI after an edge, so that the model can take echo_dac's bend and the edges' ratio from the same run, and the remaining 1.1 % must be found. The best figure at ss so far is 12.95 mV.

### Attempt 3 at ss: give the model echo_dac's current at every code
Cause: the third item above, echo_dac's bend. The model took the DAC as a straight line through its current at code 47, while at ss the transistors' DAC bows 1.39 LSB above that line at mid-scale (INL against the endpoint line).
Change (commit 0fc6eb4): the echo_dac block deck (`bench/blocks/echo_dac.sp`) steps the weight over all 64 codes at the operating point with the data held at one and at zero, into tia_copy's 200 ohm pad side, and prints the mean of the two currents at each code. The lane and model benches run it with the other block decks (3 s), `model/params.py` writes the 64 currents as `dac_current_<code>`, and the model takes the replica's current from that table. Stated parameter files without the table keep the straight line. The deck's current at code 47 agrees with the txdrv deck's settled `echo_dac_w47_ua` within 0.03 % at tt, ss and ff (487.61 against 487.64 µA at tt).
Result at ss (`bench/lane.py --corner ss --dir build/runs/dac_ss --jobs 2`, commit 0fc6eb4, schematic with tia, tia_copy and s2d extracted, 1,506 CPU seconds): the logic trains w = 43 on the model (44 before), os_e and os_o 12, deskew 11. The lane makes no read or write error in 142 and 149 bits, and the residual echo at the sampling instant is 9.40 mV against 12 (12.95 mV before), 16.04 mV over the whole UI. The model's eye height agrees with the transistors' within 1.99 %. The edges' ratio (0.12 code) and the unexplained 0.5 code remain in the model, but the rounding of attempt 1 now lands on the transistors' best code. tt and ff were not rerun here; CI runs them.

### Headroom of echo_dac at full scale
An operating point of the echo_dac bench at code 63 with the data at one (`bench/deck.py` on a copy of `bench/blocks/echo_dac.sp`, commit 4155396, schematic) puts the output at 0.736 V, the NMOS tail at 0.495 V with vbn at 0.967 V, and the PMOS tail at 1.301 V with vbp at 0.488 V at ss (1.71 V): the PMOS tail has 0.41 V across it against about 1.2 V of gate drive, so it leaves saturation near full scale. At ff the tails sit at 0.683 and 1.344 V. This is the likely source of the 1.39 LSB bend at ss, which the model now takes from the table; the cell was not changed.
