# CI over its 30 minutes: the strobe and front-end decks

## What failed
`.ci/run` on a clean clone of 9d522ca took 1,919 s on 8 cores, over the 30 minutes that CI is held to. The lane and model benches each start with the five block decks, so every corner runs them twice, and the echo_dac_msb fault runs them once more at each corner.

## Cause
Timed alone at tt on commit 332857b (`signoff sim signoff/halsum.toml lane --corner tt`, extracted front end): channel 18 s, txdrv 35 s, slicer 68 s, frontend 158 s and strobe 252 s, then the model 36 s and the two lane transients 190 s and 345 s side by side, 638 s in all. The strobe deck was the longest: three 77-cell channel ladders through a 34 ns transient at a 2 ps largest step. The third channel only fed the offset path's front end, the same load as the first channel's, so it repeated the first's waveform. The front-end deck's 130 ns PRBS transient also ran at a 2 ps largest step, with the step bench's idle half simulated through it.

## Fix
The offset path's pad takes a unity-gain copy of the first pad (an E source) in place of its own memory driver and channel, and the strobe transient runs at a 5 ps largest step; the front-end PRBS transient also runs at 5 ps. Scratch runs at tt with `bench/deck.py --extracted`, each alone: the copied pad alone gave the same figures to five digits (194 s); with 5 ps as well the deck took 103 s, and its figures moved by 0.1 ps at most in delay and 0.005 % in duty cycle (sample point -0.00430 UI against -0.00440). A 10 ps step (64 s) moved the sample point by 0.45 ps and was not taken. The front-end deck took 106 s at 5 ps, with its swings and mix levels within 0.02 mV of those at 2 ps. The deck's step bench was not split off into a deck of its own: with both decks near 105 s neither is the longer by much.

A check of the committed deck at ss with the waveforms written out: the copied pad equals the first pad exactly, and the 20 to 80 % rise of cke (25 to 45 ps) holds 9 to 13 time points.
