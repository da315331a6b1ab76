# Strobe path: sampling point across the corners

The read strobe leaves the front end copy as a near-sine of about ±80 mV on each follower. strobe_delay lags it by one RC section on each side, clk_shaper squares it, and clkbuf drives cke, cko and ck4ref. The rising edges of cke and cko must lie within ±0.15 UI of the middle of the read eye at tt, ss and ff. Because the data passes the same front end, only the delay from the follower to cke counts. It must come to about 0.45 UI at tt and move as little as possible between ss and ff. The slicer's aperture, 35 to 52 ps after its clock edge, is not included in any figure here.

## Design

The delay that moves least across the corners is the lag of an RC section driven by a sine. A section at ωRC near 0.55 lags about 30°, and its lag changes by about 0.85 times the change of RC. On a MOS capacitor RC moves by about +11 % at ss and -12 % at ff, where every gate delay changes by about +30 % and -28 %. The gates are therefore cut to what squaring the strobe needs, and the lag makes up the rest.

- clkbuf has two stages on each side (clkbuf-duty-and-skew.md). It takes about 110 ps at tt, against 280 ps for the former four-stage tree.
- strobe_delay is one section on each side, a 2.5 kΩ res_xhigh_po into an NMOS capacitor (5.6 by 1.5 µm, about 60 fF in inversion at the follower's 1.3 V). The MIM capacitor rises 14 % at the cap-high corner, as the resistor does at res high, so a MIM section moves with the gates. A gate oxide is about 4 % thicker at ss and thinner at ff, so the MOS capacitor moves slightly against the resistor. On the path bench below, the lag spreads 25 ps from ss to ff on a MOS capacitor and 48 ps on a MIM capacitor of the same lag.
- clk_shaper is unchanged. It takes 177 ps at tt, 223 ps at ss and 122 ps at ff, and is now the largest part of the spread.

The section loads the strobe follower more than the former 0.8 kΩ sections did, so the front end copy's own delay (strobe_frontend_delay_ui) grows by about 0.025 UI at every corner. The fixed delay was set against the block bench, which includes that.

## Results

Lanes and block benches of commit 925e9a8 on the schematic, with `signoff sim signoff/halsum.toml lane --corner CORNER -j 1`. Each lane carried 142 or more read bits and 149 or more write bits.

| Figure | tt | ss | ff | Limit |
|---|---|---|---|---|
| errors (lane) | 0 | 0 | 0 | 0 |
| sample_offset_ui (lane) | -0.011 | +0.103 | -0.123 | ±0.15 |
| sample_point_ui (block bench) | +0.002 | +0.114 | -0.112 | ±0.15 |
| strobe_duty_e_pct | 50.30 | 50.77 | 50.03 | 47.5 to 52.5 |
| strobe_duty_o_pct | 50.77 | 50.42 | 50.95 | 47.5 to 52.5 |
| strobe_delay_ui | 0.432 | 0.519 | 0.339 | |
| strobe_path_power_mw (block bench's second path) | 0.86 | 0.74 | 1.14 | |
| energy_pj_per_bit (lane) | 16.70 | 13.0 | 22.9 | 25 at tt |

Before this work the same path took 0.83 and 1.24 mW at ss and ff (0.96 mW at tt in the datasheet), and the lane gave sample_offset_ui of -0.002, +0.157 and -0.132 UI.

## Attempts

Every run was on the schematic. The short runs used a bench of the path alone: a sine of ±84 mV per side with 9 % third harmonic through 300 Ω into strobe_delay, with both slicers and the demux as loads. It reads within about 10 ps of the real front end, except where noted. The spread is the ss delay less the ff delay, from the follower crossing to the rise of cke.

| Attempt | Follower to cke, tt / ss / ff | Spread | Outcome |
|---|---|---|---|
| Former path, commit 46e71ee, block bench | 471 / 622 / 350 ps | 272 ps | sample_point_ui +0.017, +0.190, -0.124 |
| Two-stage clkbuf with the former lag, path bench | 332 / 421 / 246 ps | 175 ps | lag to be added |
| Plus one section on a 20 fF MIM capacitor, path bench | 412 / 523 / 308 ps | 215 ps | lag spread 48 ps |
| The same on a 4 by 1.5 µm NMOS capacitor, path bench | 420 / 516 / 325 ps | 191 ps | lag spread 25 ps, kept |
| MOS capacitor 8 and 14 µm wide, path bench | 501 / 605 / 395 and 595 / 707 / 479 ps | 210 and 228 ps | the shaper slows on the smaller swing |
| Shaper feedback 40 kΩ instead of 20 kΩ, path bench | 412 / 547 / 334 ps | 214 ps | the feedback stage slows at ss |
| Shaper of three stages, path bench | 527 ps at ss, 342 ps at ff | 185 ps | out rises in 130 to 180 ps, and with the real front end ss came 65 ps later than on the path bench |
| Shaper with cross-coupled third stages, real front end | 588 ps at ss | | duty cycle 49.1 % but 38 ps slower at ss |
| The tree of commit 0a07a5f with a 5.5 µm capacitor, block bench | 0.553 / 0.358 UI at ss / ff | 0.195 UI | sample_point_ui +0.147 and -0.094 |
| Commit 0a07a5f (4.5 µm), block bench and lane | 0.525 / 0.337 UI at ss / ff | 0.188 UI | see below |
| Commit 925e9a8 (5.6 µm, cko rise one UI after cke), block bench and lane | 0.519 / 0.339 UI at ss / ff | 0.180 UI | see Results |

Commit 0a07a5f gave sample_point_ui of +0.110 and -0.120 UI at ss and ff, but the lane gave sample_offset_ui of +0.078 and -0.144 UI, with no errors. The lane takes the mean of the cke and cko instants. The shaper's out was high for only 48.5 % of the period, because the strobe copy's followers differ in swing (154 and 136 mV peak to peak at ss) and the shaper squares each side alone. cko therefore rose about 35 ps less than one UI after cke, which pulled the lane's figure 0.018 UI early against the block bench's. Commit 925e9a8 widens the devices that make cke rise (the even inverter's NMOS and the cke driver's PMOS) and narrows the cko driver's PMOS, so both duty cycles come to about 50 % and cko rises one UI after cke.

The block bench runs were `build/venv/bin/python bench/deck.py bench/blocks/strobe.sp --corner CORNER --dir RUN`, and the lanes `signoff sim signoff/halsum.toml lane --corner CORNER -j 1 --out RUN`.

## Open points

The strobe path has no trim, so the margin left at ss and ff is all there is. The simulated res_xhigh_po has no temperature coefficient (strobe-resistor-temperature.md). The kit states one of about -2.5e-3/K, which would shorten the lag at ss and lengthen it at ff, toward the eye centre at both. The clock tree's rising-edge bias corrects the front end copy's asymmetry as simulated. Mismatch in the copy, which the bench does not run, moves the duty cycle as R6 describes.
