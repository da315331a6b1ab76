* Receive front end
.subckt frontend pad rep outp outn vbp vdd vss
* stage and quarter-scale copy
xtia pad tout vdd vss tia
xcopy rep cout vdd vss tia_copy

* converter
xs2d tout cout sp sn vdd vss s2d

* followers
xfvfp sp outp vbp vdd vss fvf
xfvfn sn outn vbp vdd vss fvf
.ends
