* Linear converter with a stated gain, for the gain deck's tests
.subckt s2d inm inc outp outn vdd vss
bp outp 0 v = 0.85 - 0.8*(v(inm) - 0.85) - 0.8*(v(inc) - 0.85)
bn outn 0 v = 0.85 + 0.8*(v(inm) - 0.85) + 0.8*(v(inc) - 0.85)
.ends
