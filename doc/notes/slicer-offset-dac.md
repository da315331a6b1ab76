# Slicer: offset DAC that injects current into the integrating nodes

## What failed

The first offset DAC put binary-weighted current sources from the vbn line straight onto the two integrating nodes (di1, di2) of the StrongARM. Three versions were tried, and none gave a usable transfer from code to offset at tt (schematic-level prototypes, bisection on the input with two decisions per point).

| Version | Code +8 | Code +31 | Result |
|---|---|---|---|
| NMOS sinks to the tail, switch at the drain | -59 mV | -167 mV | wrong sign |
| NMOS sinks, switch at the source, gates on vb | -2 to +35 mV | | sign depends on the vb current, not monotonic |
| PMOS sources into di, gated at the source | +13 mV | +83 mV | monotonic, but 0.22 mW of DAC current and a bias node that needs many cycles to settle |

## Cause

The integration phase lasts about 50 ps. In that time a unit current source (W = 0.42, L = 0.5) adds about as much capacitance to its node, in relative terms, as it adds current, so the switched capacitance wins and the sign reverses. The sources' gates share vb, and the di nodes couple into vb through Cgd on every clock edge. The disturbance on vb depends on how many units are switched on, so the offset stopped being monotonic, and the vbn line of the transmitter would see the same kick. With PMOS sources the sign was right, but the sources keep conducting for the whole evaluation phase, and their gate node recovers with a time constant of several nanoseconds. The offset then depends on the history, which a short search cannot reproduce.

## Fix

The slicer has a trim pair (M4, M5, half the width of the input pair) in parallel with the input pair. Its gates tp and tn are static. A current-steering DAC of 64 PMOS units (0.16 uA each, mirrored from one vbn unit) steers each bit's current into R2 or R3 (29 kohm). Both resistors return through R1 and the diode M28, so tp and tn sit near 1.25 V. The sign bit steers 32 units the other way, and one fixed unit on tn removes the half LSB, so tp - tn is exactly proportional to the two's-complement code. Every node of the DAC is at DC, and an operating point after a code change gives the trimmed slicer at once.

Block bench (schematic): LSB 3.24 mV and range ±99 mV at tt, 3.12 mV and ±96 mV at ss, 3.02 mV and ±92 mV at ff, with 0.08 mW per slicer at tt including the DAC's 20 uA.

## Trim-node kickback

Without capacitors on tp and tn, the offset at code 0 was -16 mV and at code -1 +14 mV, though both codes put 32 units on each side. The switch nodes of the DAC (up to 32 unit drains) hang on tp or tn depending on the code, and the trim pair's Cgd kicks each node by an amount set by its capacitance. M29 and M30, NMOS gate capacitors of 125 fF each in inversion at 1.25 V, swamp the difference. With them the final cell gives -2.7 mV, -0.4 mV and +2.7 mV at codes -1, 0 and +1 at tt.

## Unit size
The units above were 0.42/0.5 in weak inversion, which left the DAC's sign-bit step with a sigma of 1.5 LSB on mismatch. They are now 0.84/8 and R2, R3 are 27 kohm (slicer-trim-mismatch.md).
