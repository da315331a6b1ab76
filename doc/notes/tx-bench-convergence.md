# txdrv bench: operating point and time steps

## Operating point at ff

The txdrv block bench failed at ff with "Dynamic gmin stepping failed" (ngspice recovered through true gmin stepping, but deck.py treats the warning as a failure). All four clocks started low, so every mux4 window was closed and the mux node had no driver in the operating point. The bench now starts ck180 and ck270 high, which is the phase of the d0 window just before the first ck0 rise. Any deck that includes tx should start its clocks the same way.

The three txdrv copies that the bench uses for the output capacitance have their own supply and bias units, which also avoids the failure.

## Time step

A maximum step of 2 ps made ngspice stop with "Timestep too small" at clock edges in a mux4 test bench, while 5 ps and 10 ps ran clean. The txdrv bench uses 10 ps. In a shorter run of the same bench, 10 ps and 5 ps gave mean currents within 0.4 uA of each other.
