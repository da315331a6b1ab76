# Front end: pad side of the copy

## What failed
With a 200 Ω resistor to a shorted inverter of 7 units, the copy's input responded 4.5 ps later than the pad, and the echo and replica differed by 5.7 % at the stage outputs (SPICE prototype at tt). Making up the resistance with many parallel poly units made the copy slower still.

## Cause
The shorted inverter is no AC ground. Its 1/g_m of about 160 Ω adds to the resistor, and its gate and drain capacitance appears at the input through the resistor as 45 to 60 fF. A poly resistor of many units adds its own substrate capacitance.

## Fix
The resistor and the reference together make 200 Ω at tt: 28 Ω of res_generic_po in series with the reference's 172 Ω. The MIM capacitor at the input is 25 fF, a quarter of the 350 fF of pad and driver less what the reference adds. The weight that matches the settled steps is 1.000 at tt, and the residual is 0.11 % of the echo step. At ss and ff the reference's resistance moves with g_m while the line stays at 50 Ω, so the weight moves to 0.89 and 1.18, and the residual, a bump on the edge, rises to 2.7 % and 3.0 %.
