Copy transimpedance from its input pin
* The copy's 200 ohm quarter-scale line is inside the cell, so the current into the pin
* divides between the line and the copy as the echo does at the pad.

* supplies
vdd vdd 0 {vdd}
vsum sum 0 {vdd/2}

* copy driven at its input pin, as by the echo DAC
xdut copy_in out vdd 0 tia_copy
vsense drive copy_in 0
iac 0 drive dc 0 ac 1

* converter input B as the load, its drain on a held sum node
xloadp sum out vdd vdd sky130_fd_pr__pfet_01v8_lvt W=3.76 L=0.42 nf=1 ad=1.0904 as=1.0904 pd=8.1 ps=8.1 nrd=0.0771 nrs=0.0771 sa=0 sb=0 sd=0
xloadn sum out 0 0 sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0

.control
* transimpedance and input resistance at 1 MHz
ac lin 1 1meg 1meg
let zt = abs(v(out)/i(vsense))
let rin = real(v(drive)/i(vsense))
echo "copy_zt_ohm = $&zt"
echo "copy_rin_ohm = $&rin"
.endc
.end
