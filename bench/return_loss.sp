Return loss at the DQ pad

* the signoff runner adds no SPICE levels, so this deck brings its own
.include $ROOT/spice/frontend.spice

* defaults a caller may change
.param rport=50
.param cpad=200f
.param cdrv=150f
.param cslicer=10f

* supplies and bias line
vdd vdd 0 {vdd}
xbias vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 W=12 L=0.5 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 nrd=0.0242 nrs=0.0242 sa=0 sb=0 sd=0
ibias vbp 0 100u

* 50 ohm port at the line's termination voltage
vport port 0 dc {vdd/2} ac 1
rport port pad {rport}

* pad, driver output and the front end; the copy's input is left to its own pad side
cpad pad 0 {cpad}
cdrv pad 0 {cdrv}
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
