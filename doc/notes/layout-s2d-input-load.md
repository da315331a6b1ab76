# Converter layout: input wiring and the echo residual

## What failed
With the extracted converter in the front-end block deck, and every other block still a schematic, the largest difference of the echo and replica step responses (echo_replica_diff_pct) rose from 0.12 % to 0.37 % at tt. The limit of row r5_replica_step is 2.8 %, so the row still holds at tt, but the rise is three times the schematic's figure.

| Converter in the deck | echo_replica_diff_pct at tt |
|---|---|
| schematic, no wire loads | 0.12 % |
| extracted, inputs taken to the cell's edge in metal2 | 0.37 % |
| the same, with the wiring capacitance of inm and inc removed | 0.14 % |
| extracted, ports on the gate pads | 0.29 % |

The first two rows come from `signoff sim signoff/halsum.toml model --corner tt -j 1` with and without `--schematic` at commit 7f96194, and the last from the same command, extracted, at commit 4dbb132. The third is the block deck of the extracted run at 7f96194, rerun by hand with ngspice after the converter's input capacitors were taken out, and was not run through signoff. Balancing the input couplings by hand (the average of inm's and inc's to each output) gave 0.39 %, so the small difference between the two inputs is not the cause.

## Cause
The stage drives inverter A and three dummy converter gates, and the quarter-scale copy drives B alone, so both see one gate per unit of drive. The drawn converter adds the same wiring to inm and to inc, about 1.6 fF each with the metal2 lines to the cell's edge and 1.2 fF with ports on the pads. That is four times as much per unit of drive on the copy, which slows the copy against the stage. The coupling to outp and outn and the capacitance to the rails count about equally.

## Fix
The input ports are labelled on the via pads over the gates of A and B, so the lines down to the cell's edge are gone. A parent layout reaches them from metal3.

What is left is open. It disappears only when the three dummy gates on the stage's output carry the same wiring as A's input (three copies of A's gate strap and via pad), which belongs to the drawn stage and not to this cell.
