* Linear converter with its outputs swapped, for the gain deck's tests
.subckt s2d inm inc outp outn vdd vss
bp outn 0 v = 0.85 - 0.8*(v(inm) - 0.85) - 0.8*(v(inc) - 0.85)
bn outp 0 v = 0.85 + 0.8*(v(inm) - 0.85) + 0.8*(v(inc) - 0.85)
.ends
