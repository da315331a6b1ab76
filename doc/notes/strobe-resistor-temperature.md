# Strobe delay: xhigh_po temperature coefficient in ngspice

The strobe_delay and clk_shaper resistors are res_xhigh_po. In the kit's model the body resistance is an expression of the voltage across it. ngspice evaluates such a resistor as a behavioural element and drops the model's tc1 and tc2, so the body has no temperature coefficient in simulation. A 1 kΩ resistor written as r={1000*(1+0*v(a))} with tc1 = 1e-2 reads 1.00 kΩ at 110 °C, while the same resistor written as r=1000 reads 1.85 kΩ.

The simulated res_xhigh_po therefore moves only with the res corner (+15 % at ss, -15 % at ff). The kit states tc1 of about -2.5e-3/K for it, which would make it about 20 % lower at 110 °C and 15 % higher at -40 °C. If that holds in silicon, the RC lag at ss is shorter and at ff longer than simulated, which moves the sampling point toward the eye centre at both corners.

Note that res_high_po keeps its temperature coefficient in ngspice because its body is a plain sheet resistance.
