echo_dac block bench: settled replica current at every weight code

* The sign-sign LMS of the echo step walks the weight one code at a time, so every
* code must add current: a step that falls or shrinks to nothing leaves the loop
* dithering around a dead zone. The deck writes the settled current at each code
* with the data held at one and at zero, and bench/echo_dac_post.py prints the
* linearity from that table. The mean of the two at each code is the model's table.

.csparam vdd_level={vdd}

* supplies and bias as in the transmit path
vdd vdd 0 {vdd}
vtt vtt 0 {vdd/2}
ibias vdd iref 100u
xbias iref vbn vbp vdd 0 bias

* steering gates, data held (changed by alter below)
vd d 0 {vdd}
vidle idle 0 0
xpredrv d idle dp dn pp pn vdd 0 predrv

* weight code, one source a bit (changed by alter below)
vw5 w5 0 0
vw4 w4 0 0
vw3 w3 0 0
vw2 w2 0 0
vw1 w1 0 0
vw0 w0 0 0
xecho dp dn pp pn w5 w4 w3 w2 w1 w0 rep_drv vbn vbp vdd 0 echo_dac

* replica input: the quarter-scale pad side of tia_copy, as in the txdrv bench
vrep rep_drv rep 0
rrep rep vtt 200

.control
let vhigh = vdd_level
echo "* code i_one_ua i_zero_ua (settled current into the replica load)" > echo_dac_codes.txt
let code = 0
while code < 64
  let b5 = floor(code/32) - 2*floor(code/64)
  let b4 = floor(code/16) - 2*floor(code/32)
  let b3 = floor(code/8) - 2*floor(code/16)
  let b2 = floor(code/4) - 2*floor(code/8)
  let b1 = floor(code/2) - 2*floor(code/4)
  let b0 = code - 2*floor(code/2)
  let v5 = b5*vhigh
  let v4 = b4*vhigh
  let v3 = b3*vhigh
  let v2 = b2*vhigh
  let v1 = b1*vhigh
  let v0 = b0*vhigh
  alter vw5 dc = $&v5
  alter vw4 dc = $&v4
  alter vw3 dc = $&v3
  alter vw2 dc = $&v2
  alter vw1 dc = $&v1
  alter vw0 dc = $&v0
  alter vd dc = $&vhigh
  op
  let ione = i(vrep)*1e6
  set ione_text = "$&ione"
  alter vd dc = 0
  op
  let izero = i(vrep)*1e6
  echo "$&code $ione_text $&izero" >> echo_dac_codes.txt
  let imean = (abs($ione_text) + abs(izero))/2
  echo "echo_dac_ua_$&code = $&imean"
  destroy all
  let code = code + 1
end
echo "echo_dac_points = 64"
.endc
.end
