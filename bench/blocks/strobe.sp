Read strobe block bench

* defaults a caller may change
.param offset=30m
.param cclock=10f
.param tstart=14n
.param tstop=34n
.csparam tstart={tstart}
.csparam tstop={tstop}
.csparam vdd_level={vdd}

.include $ROOT/bench/channel.spice
.include $ROOT/bench/memory.spice

* supplies, one for each power that is printed
vstrobe vdd_strobe 0 {vdd}
vpath vdd_path 0 {vdd}
vfront vdd_front 0 {vdd}
vdata vdd_data 0 {vdd}
vbias vdd_bias 0 {vdd}
vtt vtt 0 {vdd/2}

* bias from the bench reference
iref vdd_bias iref 100u
xbias iref vbn vbp vdd_bias 0 bias

* memory side: DQ (PRBS7) and DQS_R launched edge-aligned at 2 ns
* Both drivers rest at mid level until the launch, so the strobe's mean at the
* shaper's coupling capacitors is right from the first edge.
vread_strobe read_strobe 0 pwl(
+ 0.000n {vdd/2} 1.975n {vdd/2} 2.025n {vdd} 2.975n {vdd} 3.025n 0 3.975n 0
+ 4.025n {vdd} 4.975n {vdd} 5.025n 0 5.975n 0 6.025n {vdd} 6.975n {vdd}
+ 7.025n 0 7.975n 0 8.025n {vdd} 8.975n {vdd} 9.025n 0 9.975n 0
+ 10.025n {vdd} 10.975n {vdd} 11.025n 0 11.975n 0 12.025n {vdd} 12.975n {vdd}
+ 13.025n 0 13.975n 0 14.025n {vdd} 14.975n {vdd} 15.025n 0 15.975n 0
+ 16.025n {vdd} 16.975n {vdd} 17.025n 0 17.975n 0 18.025n {vdd} 18.975n {vdd}
+ 19.025n 0 19.975n 0 20.025n {vdd} 20.975n {vdd} 21.025n 0 21.975n 0
+ 22.025n {vdd} 22.975n {vdd} 23.025n 0 23.975n 0 24.025n {vdd} 24.975n {vdd}
+ 25.025n 0 25.975n 0 26.025n {vdd} 26.975n {vdd} 27.025n 0 27.975n 0
+ 28.025n {vdd} 28.975n {vdd} 29.025n 0 29.975n 0 30.025n {vdd} 30.975n {vdd}
+ 31.025n 0 31.975n 0 32.025n {vdd} 32.975n {vdd} 33.025n 0 33.975n 0
+ 34.025n {vdd} 34.975n {vdd} 35.025n 0 35.975n 0 36.025n {vdd} 36.975n {vdd}
+ 37.025n 0)
vread_data read_data 0 pwl(
+ 0.000n {vdd/2} 1.975n {vdd/2} 2.025n {vdd} 2.975n {vdd} 3.025n 0 3.975n 0
+ 4.025n {vdd} 7.975n {vdd} 8.025n 0 8.975n 0 9.025n {vdd} 10.975n {vdd}
+ 11.025n 0 13.975n 0 14.025n {vdd} 15.975n {vdd} 16.025n 0 16.975n 0
+ 17.025n {vdd} 17.975n {vdd} 18.025n 0 19.975n 0 20.025n {vdd} 20.975n {vdd}
+ 21.025n 0 21.975n 0 22.025n {vdd} 24.975n {vdd} 25.025n 0 25.975n 0
+ 26.025n {vdd} 28.975n {vdd} 29.025n 0 30.975n 0 31.025n {vdd} 32.975n {vdd}
+ 33.025n 0 34.975n 0 35.025n {vdd} 35.975n {vdd} 36.025n 0 36.975n 0
+ 37.025n {vdd})
xmemory_dqs dqs_far read_strobe vtt mem_driver
xchannel_dqs dqs dqs_far channel
xmemory_dq dq_far read_data vtt mem_driver
xchannel_dq dq dq_far channel
* The second path's pad would end a channel like the first in a front end like the
* first, so it carries a buffered copy of dqs in place of a third channel.
edqs2 dqs2 0 dqs 0 1

* strobe receiver clocking the data receiver, deskew at code 0
* The second path's deskew holds code 1, so the two give every code's delay.
xstrobe dqs strobe vbp vdd_strobe 0 strobe_rx
xclock strobe code0 code0 code0 code0 code0 code0 cke cko ck4ref vdd_strobe 0 bit_clock
xrx dq rep_d cke cko ck4ref rst
+ code0 code0 code0 code0 code0 code0 code0 code0 code0 code0 code0 code0
+ q3 q2 q1 q0 ck4 vbn vbp vdd_data 0 rx
vcode code0 0 0
vcode_odd code1 0 {vdd}
vreset reset_src 0 pwl(0 {vdd} 3n {vdd} 3.05n 0)
rreset reset_src rst 1k

* second strobe path, offset in series with the follower outputs
* Its clocks carry an estimate of one slicer or demux clock pin each. The wires
* to them are estimated inside clkbuf.
xfront2 dqs2 rep2 follower2p follower2n vbp vdd_front 0 frontend
voffsetp offset2p follower2p {offset/2}
voffsetn offset2n follower2n {-offset/2}
xdelay2 offset2p offset2n delay2p delay2n vdd_path 0 strobe_delay
xshaper2 delay2p delay2n shaper2 shaper2b vdd_path 0 clk_shaper
xclock2 shaper2 code0 code0 code0 code0 code0 code1 cke2 cko2 ck4ref2 vdd_path 0 bit_clock
ccke2 cke2 0 {cclock}
ccko2 cko2 0 {cclock}
cck4ref2 ck4ref2 0 {cclock}

* 1 Tohm from every node to ground lets ngspice find the operating point at ff, where
* every stepping method failed on the deskew cells' latches. It adds 2 pA at most.
.option rshunt=1e12

* save what is measured
.save i(vstrobe) i(vpath) i(vbias) v(dqs) v(strobe) v(shaper2) v(cke) v(cko) v(cke2) v(cko2)
+ v(xstrobe.outp) v(xstrobe.outn) v(xstrobe.delayp) v(xstrobe.delayn) v(xrx.outp) v(xrx.outn)
+ v(xclock.delayed) v(xclock2.delayed)
+ v(xclock.xdeskew.t0) v(xclock.xdeskew.t1) v(xclock.xdeskew.t2) v(xclock.xdeskew.t3) v(xclock.xdeskew.t4) v(xclock.xdeskew.t5) v(xclock.xdeskew.t6) v(xclock.xdeskew.t7)
+ v(xclock.xdeskew.t8) v(xclock.xdeskew.t9) v(xclock.xdeskew.t10) v(xclock.xdeskew.t11) v(xclock.xdeskew.t12) v(xclock.xdeskew.t13) v(xclock.xdeskew.t14) v(xclock.xdeskew.t15)
+ v(xclock.xdeskew.t16) v(xclock.xdeskew.t17) v(xclock.xdeskew.t18) v(xclock.xdeskew.t19) v(xclock.xdeskew.t20) v(xclock.xdeskew.t21) v(xclock.xdeskew.t22) v(xclock.xdeskew.t23)
+ v(xclock.xdeskew.t24) v(xclock.xdeskew.t25) v(xclock.xdeskew.t26) v(xclock.xdeskew.t27) v(xclock.xdeskew.t28) v(xclock.xdeskew.t29) v(xclock.xdeskew.t30) v(xclock.xdeskew.t31)
+ v(xclock2.xdeskew.t0) v(xclock2.xdeskew.t1) v(xclock2.xdeskew.t2) v(xclock2.xdeskew.t3) v(xclock2.xdeskew.t4) v(xclock2.xdeskew.t5) v(xclock2.xdeskew.t6) v(xclock2.xdeskew.t7)
+ v(xclock2.xdeskew.t8) v(xclock2.xdeskew.t9) v(xclock2.xdeskew.t10) v(xclock2.xdeskew.t11) v(xclock2.xdeskew.t12) v(xclock2.xdeskew.t13) v(xclock2.xdeskew.t14) v(xclock2.xdeskew.t15)
+ v(xclock2.xdeskew.t16) v(xclock2.xdeskew.t17) v(xclock2.xdeskew.t18) v(xclock2.xdeskew.t19) v(xclock2.xdeskew.t20) v(xclock2.xdeskew.t21) v(xclock2.xdeskew.t22) v(xclock2.xdeskew.t23)
+ v(xclock2.xdeskew.t24) v(xclock2.xdeskew.t25) v(xclock2.xdeskew.t26) v(xclock2.xdeskew.t27) v(xclock2.xdeskew.t28) v(xclock2.xdeskew.t29) v(xclock2.xdeskew.t30) v(xclock2.xdeskew.t31)

* Steps of at most 10 ps moved the cke edges and data crossings by 1 ps at most against
* 5 ps, and the deskew delays by 0.2 % (7 ps at code 63), at tt, in 70 % of the time.
.tran 5p {tstop} 0 10p

.control
run
let ui = 1n
let vmid = vdd_level / 2
let t0 = tstart

* supply power over whole strobe periods
meas tran istrobe avg i(vstrobe) from=$&tstart to=$&tstop > /dev/null
meas tran ipath avg i(vpath) from=$&tstart to=$&tstop > /dev/null
meas tran ibias avg i(vbias) from=$&tstart to=$&tstop > /dev/null
let strobe_power = -istrobe * vdd_level * 1e3
let path_power = -ipath * vdd_level * 1e3
let bias_power = -ibias * vdd_level * 1e3
echo "strobe_power_mw = $&strobe_power"
echo "strobe_path_power_mw = $&path_power"
echo "bias_power_mw = $&bias_power"

* duty cycle of the offset path over four periods
* A failed meas keeps its old value, so each result starts negative and is checked.
let high_e = 0
let high_o = 0
let k = 1
while k <= 4
  let te_rise = -1
  let te_fall = -1
  let to_rise = -1
  let to_fall = -1
  meas tran te_rise when v(cke2)=$&vmid rise=$&k td=$&t0 > /dev/null
  meas tran te_fall when v(cke2)=$&vmid fall=1 td=$&te_rise > /dev/null
  meas tran to_rise when v(cko2)=$&vmid rise=$&k td=$&t0 > /dev/null
  meas tran to_fall when v(cko2)=$&vmid fall=1 td=$&to_rise > /dev/null
  if te_rise < 0 | te_fall < 0 | to_rise < 0 | to_fall < 0
    echo "strobe duty edge $&k failed"
  end
  let high_e = high_e + te_fall - te_rise
  let high_o = high_o + to_fall - to_rise
  let k = k + 1
end
let te_first = -1
let te_last = -1
let to_first = -1
let to_last = -1
meas tran te_first when v(cke2)=$&vmid rise=1 td=$&t0 > /dev/null
meas tran te_last when v(cke2)=$&vmid rise=5 td=$&t0 > /dev/null
meas tran to_first when v(cko2)=$&vmid rise=1 td=$&t0 > /dev/null
meas tran to_last when v(cko2)=$&vmid rise=5 td=$&t0 > /dev/null
if te_first < 0 | te_last < 0 | to_first < 0 | to_last < 0
  echo "strobe duty period failed"
end
let duty_e = 100 * high_e / (te_last - te_first)
let duty_o = 100 * high_o / (to_last - to_first)
echo "strobe_duty_e_pct = $&duty_e"
echo "strobe_duty_o_pct = $&duty_o"

* delay from the pad, through the follower outputs, to cke
* Pad and follower crossings are taken at their own means.
let pad = v(dqs)
let follower = v(xstrobe.outp) - v(xstrobe.outn)
let delayed = v(xstrobe.delayp) - v(xstrobe.delayn)
meas tran pad_mean avg pad from=$&tstart to=$&tstop > /dev/null
meas tran follower_mean avg follower from=$&tstart to=$&tstop > /dev/null
meas tran delayed_mean avg delayed from=$&tstart to=$&tstop > /dev/null
let front_sum = 0
let lag_sum = 0
let path_sum = 0
let k = 1
while k <= 4
  let tpad = -1
  let tfollower = -1
  let tdelayed = -1
  let tcke = -1
  meas tran tpad when pad=$&pad_mean rise=$&k td=$&t0 > /dev/null
  meas tran tfollower when follower=$&follower_mean rise=1 td=$&tpad > /dev/null
  meas tran tdelayed when delayed=$&delayed_mean rise=1 td=$&tfollower > /dev/null
  meas tran tcke when v(cke)=$&vmid rise=1 td=$&tfollower > /dev/null
  if tpad < 0 | tfollower < 0 | tdelayed < 0 | tcke < 0
    echo "strobe delay edge $&k failed"
  end
  let front_sum = front_sum + tfollower - tpad
  let lag_sum = lag_sum + tdelayed - tfollower
  let path_sum = path_sum + tcke - tpad
  let k = k + 1
end
let frontend_delay = front_sum / 4 / ui
let strobe_delay = (path_sum - front_sum) / 4 / ui
let lag = lag_sum / 4 / (2 * ui) * 360
echo "strobe_frontend_delay_ui = $&frontend_delay"
echo "strobe_delay_ui = $&strobe_delay"
echo "strobe_lag_deg = $&lag"

* cke edges at the slicer clock pin and data crossings at the slicer input
* Both are printed in UI from the first cke edge, and the lane bench folds them
* around the eye's own middle. The slicer's aperture is not included. Data
* crossings are taken at the middle of the data's swing, where the trimmed slicer
* decides.
let data = v(xrx.outp) - v(xrx.outn)
meas tran data_max max data from=$&tstart to=$&tstop > /dev/null
meas tran data_min min data from=$&tstart to=$&tstop > /dev/null
let data_mid = (data_max + data_min) / 2
let tref = -1
meas tran tref when v(cke)=$&vmid rise=1 td=$&t0 > /dev/null
if tref < 0
  echo "strobe first cke edge failed"
end
let k = 1
while k <= 8
  let tedge = -1
  meas tran tedge when v(cke)=$&vmid rise=$&k td=$&t0 > /dev/null
  if tedge < 0
    echo "strobe cke edge $&k failed"
  end
  let phase = (tedge - tref) / ui
  echo "strobe_edge_$&k = $&phase"
  let k = k + 1
end
let k = 1
while k <= 10
  let tcross = -1
  meas tran tcross when data=$&data_mid cross=$&k td=$&t0 > /dev/null
  if tcross < 0
    echo "strobe data crossing $&k failed"
  end
  let phase = (tcross - tref) / ui
  echo "strobe_cross_$&k = $&phase"
  let k = k + 1
end
* deskew delay of every code: each held cell's own delay from in to out, and each
* tap's delay along its chain against tap 0, as in bench/blocks/deskew.sp
* Phases are unwrapped along the chain, which holds while each tap adds less
* than half a period.
let period = 2 * ui
let t_ref = tstop - 3 * period
let pass = 0
while pass < 4
  let first = pass % 2
  if pass < 2
    set edge = rise
    set name = deskew_rise_
  else
    set edge = fall
    set name = deskew_fall_
  end
  if first = 0
    set tap = xclock.xdeskew.t
    set input = strobe
    set output = xclock.delayed
  else
    set tap = xclock2.xdeskew.t
    set input = shaper2
    set output = xclock2.delayed
  end
  let t_in = -1
  meas tran t_in when v($input)=$&vmid $edge=1 td=$&t_ref > /dev/null
  if t_in < 0
    echo "strobe deskew input edge of pass $&pass failed"
  end
  let delays = vector(32)
  let previous = 0
  let k = 0
  while k < 32
    let t_tap = -1
    let t_look = t_in - 0.5 * period
    meas tran t_tap when v($tap$&k)=$&vmid $edge=1 td=$&t_look > /dev/null
    if t_tap < 0
      echo "strobe deskew tap $&k of pass $&pass failed"
    end
    let phase = t_tap - t_in
    let delays[k] = phase - period * floor((phase - previous) / period + 0.5)
    let previous = delays[k]
    let k = k + 1
  end
  let t_out = -1
  let t_tap0 = t_in + delays[0]
  meas tran t_out when v($output)=$&vmid $edge=1 td=$&t_tap0 > /dev/null
  if t_out < 0
    echo "strobe deskew output of pass $&pass failed"
  end
  let k = 0
  while k < 32
    let code = 2 * k + first
    let delay_ps = (t_out - t_in + delays[k] - delays[0]) * 1e12
    echo "$name$&code = $&delay_ps"
    let k = k + 1
  end
  let pass = pass + 1
end
.endc
.end
