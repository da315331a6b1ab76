* Read strobe receiver
.subckt strobe_rx pad out vbp vdd vss
* front end copy at zero weight
xfrontend pad rep_s outp outn vbp vdd vss frontend

* fixed lag and clock recovery
xdelay outp outn delayp delayn vdd vss strobe_delay
xshaper delayp delayn out outb vdd vss clk_shaper
.ends
