# CI: the deskew table in every model run

## What failed
With the deskew in the strobe path, every model and lane run needs each code's delay at its own corner. Taking the table from the deskew's own deck added that deck (two cells, 12 ns, about 3.5 CPU minutes at tt) to the block decks of every model run, every lane run and every rerun of the planted echo_dac fault, nine runs in all, on top of its own bench at three corners. The strobe deck had also grown, because both of its paths now carry a deskew (about 7 minutes of wall time at tt on a loaded machine against under 2 before).

## Fix
The strobe deck's second path, which exists for the duty-cycle rows, holds code 1 instead of code 0, and the deck takes each code's delay from the two bit clocks' taps in the same way as the deskew deck. The model and lane runs no longer run the deskew deck, and the table now comes from the deskew driven by the real clk_shaper. The deskew deck keeps its own rows at tt, ss and ff.
