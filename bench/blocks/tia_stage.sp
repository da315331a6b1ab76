Stage input resistance and transimpedance
.param rline=50
.param cpad=350f

* supplies and line
vdd vdd 0 {vdd}
vtt vtt 0 {vdd/2}
vsum sum 0 {vdd/2}

* stage at the pad, current measured into its input
xdut stage_in out vdd 0 tia
vsense pad stage_in 0
rline pad vtt {rline}
cpad pad 0 {cpad}
iac 0 pad dc 0 ac 1

* converter input A as the load, its drain on a held sum node
xloadp sum out vdd vdd sky130_fd_pr__pfet_01v8_lvt W=3.76 L=0.42 nf=1 ad=1.0904 as=1.0904 pd=8.1 ps=8.1 nrd=0.0771 nrs=0.0771 sa=0 sb=0 sd=0
xloadn sum out 0 0 sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0

.control
* input resistance and transimpedance at 1 MHz
ac lin 1 1meg 1meg
let rin = real(v(pad)/i(vsense))
let zt = abs(v(out)/i(vsense))
echo "tia_rin_ohm = $&rin"
echo "tia_zt_ohm = $&zt"

* input resistance at 500 MHz, where the pad and the stage's own capacitance act
ac lin 1 500meg 500meg
let rin_hf = abs(v(pad)/i(vsense))
echo "tia_rin_500m_ohm = $&rin_hf"
.endc
.end
