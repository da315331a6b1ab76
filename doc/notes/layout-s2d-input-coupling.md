# Converter layout: unequal coupling at the two inputs

## What failed
The first layout placed the five inverters in the row D A C B E, all with their drains on the right. A and B were the same shape and wired alike, but the extracted wiring capacitance from inc to outp was 0.634 fF against 0.562 fF from inm, and from inm to outn 0.173 fF against 0.103 fF from inc. The difference, about 0.07 fF at each input, is about 4 % of the inverters' own gate-drain capacitance, and it adds to the edge residual of the echo cancellation. The figures come from `signoff run signoff/s2d.toml` on the uncommitted first draft over commit 46e71ee (extracted, tt).

## Cause
Each gate strap runs in the gap between the rows, next to the drain strap of the column on its left. Beside A that was D's drain (outn), beside B it was C's drain (outp).

## Fix
B and E are drawn as mirror images of A and D, so that the row is mirrored about C and both gate straps have an outn drain strap on their outer side and their own drain on the inner side. The outp track runs from D to E for the same reason. At commit 7f96194, inm and inc coupled to outp with 0.564 and 0.551 fF and to outn with 0.173 and 0.195 fF, and with the ports on the gate pads from commit 4dbb132 the figures are 0.472 and 0.456 fF, and 0.164 and 0.183 fF (extracted). What is left comes from the gates of D (outp) and E (outn), one column further out.

The mirrored pair carries its current in opposite directions. With one finger each that was the price of equal wiring, because splitting the unit into two fingers would move it to another model bin and part its trip point from the stage's.
