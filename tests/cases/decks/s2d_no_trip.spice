* Converter whose output never meets its inputs, for the gain deck's tests
.subckt s2d inm inc outp outn vdd vss
bp outp 0 v = 1.6
bn outn 0 v = 0.2
.ends
