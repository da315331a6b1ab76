# Demux: floating nodes at the operating point

## What failed

With dynamic latches throughout and a pass-gate flip-flop for the even bit, a deck with the slicer block bench's circuit and sources stopped at ff with "Dynamic gmin stepping failed" in the operating point, which the deck runner treats as an error. The true gmin stepping that followed did converge.

## Cause

At the operating point ck is low and rst is high, so every latch that is open on ck high or on ck4 low is shut, and its storage node has no path but leakage. At ff the slicer's output latch also sits at its metastable point (de at 0.90 V), and the even flip-flop's master node leaked to the same mid-rail level. Several mid-rail nodes in front of inverters left Newton with a nearly singular system. The divider's slave node settled at 1.14 V, close enough to the threshold of the ck4b driver that ck4 was not certain to start high.

## Fix

A minimum NMOS gated by rst bypasses the divider's slave pass gate. In reset the master's output is high, so the bypass and the pass gate never fight, and the slave node is held near vdd at the operating point (1.65 V at tt, 1.42 V at ff), so ck4 starts at vdd at every corner. The even flip-flop's pass gates went back to minimum width, which lowers the load on de. With both changes the operating point converges at tt without gmin stepping and at ss and ff with dynamic gmin stepping, as the first cut did. The even flip-flop's master node and the four latches open on ck4 low still float at the operating point, between 0.8 and 1.1 V. The master is rewritten in the first high phase of ck, and the four latches at the first falling edge of ck4 after reset.
