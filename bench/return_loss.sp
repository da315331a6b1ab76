Return loss at the DQ pad

* the signoff runner adds no SPICE levels, so this deck brings its own
.include $ROOT/spice/frontend.spice
.include $ROOT/spice/tx.spice

* defaults a caller may change
.param rport=50
.param cpad=200f
.param cslicer=10f

* supplies and bias
vdd vdd 0 {vdd}
iref vdd iref 100u
xbias iref vbn vbp vdd 0 bias

* transmitter idle, clocks and data parked, weight at nominal code 47
vidle idle 0 {vdd}
vlow low 0 0
vhigh high 0 {vdd}
xtx low low low low low low high high idle high low high high high high pad rep vbn vbp vdd 0 tx

* 50 ohm port at the line's termination voltage
vport port 0 dc {vdd/2} ac 1
rport port pad {rport}

* pad and the front end, the copy fed by the idle replica driver
cpad pad 0 {cpad}
xfe pad rep outp outn vbp vdd 0 frontend
cl1 outp 0 {cslicer}
cl2 outn 0 {cslicer}

.control
ac dec 40 1meg 500meg
let gamma = 2*v(pad)/v(port) - 1
let rl = -db(gamma)
let rl_min = vecmin(rl)
echo "rl_min_db = $&rl_min"
.endc
.end
