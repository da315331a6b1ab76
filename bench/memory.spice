* Memory side bench subcircuits

* memory driver
* The pad and ESD capacitance of the memory (200 fF) is the channel's far-end pad
* capacitor, so none is added here. The data PWL is 0..vdd and vtt sits at vdd/2,
* so (v(data) - vtt)/vtt runs from -1 to +1 with the PWL's own edges.
.subckt mem_driver pad data vtt
bnorm norm 0 v = (v(data) - v(vtt)) / v(vtt)

* edge shaping, tau 70 ps for about 100 ps 20-80 on a 50 ps data edge
rshape norm shaped 1k
cshape shaped 0 70f

* 4 mA swing into the pad, 50 ohm source to vtt
gdrive vtt pad shaped 0 2m
rsource pad vtt 50
.ends mem_driver

* directional tap at the memory pad
* fwd = vtt + (v(line) - vtt + 50 i)/2 is the wave travelling from the controller,
* with i the current from line into pad. A wave launched by the memory into a
* matched line has v - vtt = -50 i and does not reach fwd.
.subckt mem_tap line pad fwd vtt
vsense line pad 0
bforward fwd 0 v = (v(line) - v(vtt) + 50 * i(vsense)) / 2 + v(vtt)
.ends mem_tap

* write strobe termination
.subckt mem_term pad vtt
rterm pad vtt 50
.ends mem_term

* neighbour DQ bit, near-end crosstalk into a victim pad
* The aggressor is a neighbour controller driver: 4 mA swing into its own 50 ohm
* receiver and 50 ohm line, so it launches 100 mV peak to peak. Its coupled run of
* delay tc gives the backward wave kb (v(t) - v(t - 2 tc)), so the crosstalk is
* 2 kb |sin(2 pi f tc)| of the launched wave. tc = 0.5 ns puts the peak at 500 MHz
* and 2 kb = -26 dB sets it there. The wave is injected at the victim pad as a
* Norton current 2 v / 50, which gives exactly the wave into a matched victim
* (pad at 25 ohm). Half of that current also runs down the victim's channel.
.subckt next_source victim data vtt
.param next_db = -26
.param kb = {0.5 * pow(10, next_db / 20)}
.param tc = 0.5n

* aggressor launch
bnorm norm 0 v = (v(data) - v(vtt)) / v(vtt)
rshape norm shaped 1k
cshape shaped 0 70f
gdrive vtt launch shaped 0 2m
rreceiver launch vtt 50
rline launch vtt 50

* launched wave delayed by the round trip 2 tc of the coupled run
esend send 0 launch vtt 2
rsend send delay_in 50
tcoupled delay_in 0 delay_out 0 z0=50 td={2 * tc} rel=10
rdelay delay_out 0 50

* backward wave into the victim pad
bnext vtt victim i = 2 * {kb} / 50 * (v(launch) - v(vtt) - v(delay_out))
.ends next_source
