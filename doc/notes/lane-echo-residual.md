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
