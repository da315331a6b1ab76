# Slicer: hysteresis from a NAND latch on the output nodes

## What failed

With the SR latch built from two NAND gates driven directly by the StrongARM outputs (xo1, xo2), bisection gave an offset of 10.7 mV at code 0 at tt, in a symmetric circuit with no mismatch. The same prototype with the latch below gave 0.07 mV.

## Cause

Each NAND input loads its xo node with a capacitance that depends on the latch's state through the gate-drain capacitance of its devices. The node that held the last decision regenerates more slowly, so the previous decision is favoured.

## Fix

Each xo node drives one small inverter (M14 to M17), and the inverters drive a NOR latch. The inverters are reset by the precharge every cycle, so the load on xo1 and xo2 no longer depends on the latch. The offset at code 0 is now 0.4 mV, and the block bench resolves every decision of a 1 Gb/s PRBS within 0.9 ns down to 1 mV at tt and 0.5 mV at ss and ff (schematic).
