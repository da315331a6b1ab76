Deskew cell block bench

* defaults a caller may change
* Each code is held for one window. The sweep runs codes 0 to 63, then the code
* jumps 63 to 0, 0 to 63, 63 to 0 and 0 to 63.
.param window=6n
.param period=2n
.param cclock=10f
.csparam window={window}
.csparam period={period}
.csparam vdd_level={vdd}

* supplies, one for each power that is printed
vdut vdd_dut 0 {vdd}
vsource vdd_source 0 {vdd}
vtree vdd_tree 0 {vdd}

* strobe source: clk_shaper's output inverter with real edges
vstrobe strobe_src 0 pulse(0 {vdd} 0.5n 60p 60p {period/2-60p} {period})
xsn1 strobe_mid strobe_src 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
xsp1 strobe_mid strobe_src vdd_source vdd_source sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
xsn2 strobe strobe_mid 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=4 m=4
xsp2 strobe strobe_mid vdd_source vdd_source sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=4 m=4

* the byte's other seven deskew inputs and the strobe wire across the byte
xon strobe_other strobe 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 mult=7 m=7
xop strobe_other strobe vdd_source vdd_source sky130_fd_pr__pfet_01v8 L=0.15 W=0.63 nf=1 ad=0.1827 as=0.1827 pd=1.84 ps=1.84 nrd=0.46 nrs=0.46 sa=0 sb=0 sd=0 mult=7 m=7
cwire strobe 0 40f

* code register outputs: a counter for the sweep, then one square wave for the jumps
.param tjump={65.5*window}
vsweep0 sweep0 0 pulse(0 {vdd} {2*window} 100p 100p {window-100p} {2*window})
vsweep1 sweep1 0 pulse(0 {vdd} {3*window} 100p 100p {2*window-100p} {4*window})
vsweep2 sweep2 0 pulse(0 {vdd} {5*window} 100p 100p {4*window-100p} {8*window})
vsweep3 sweep3 0 pulse(0 {vdd} {9*window} 100p 100p {8*window-100p} {16*window})
vsweep4 sweep4 0 pulse(0 {vdd} {17*window} 100p 100p {16*window-100p} {32*window})
vsweep5 sweep5 0 pulse(0 {vdd} {33*window} 100p 100p {32*window-100p} {64*window})
vjump jump 0 pulse(0 {vdd} {66*window} 100p 100p {window-100p} {2*window})
bcode0 code0 0 v = time < tjump ? v(sweep0) : v(jump)
bcode1 code1 0 v = time < tjump ? v(sweep1) : v(jump)
bcode2 code2 0 v = time < tjump ? v(sweep2) : v(jump)
bcode3 code3 0 v = time < tjump ? v(sweep3) : v(jump)
bcode4 code4 0 v = time < tjump ? v(sweep4) : v(jump)
bcode5 code5 0 v = time < tjump ? v(sweep5) : v(jump)
rcode0 code0 c0 1k
rcode1 code1 c1 1k
rcode2 code2 c2 1k
rcode3 code3 c3 1k
rcode4 code4 c4 1k
rcode5 code5 c5 1k

* cell under test, loaded by clkbuf with a clock pin on each output
xdut strobe c5 c4 c3 c2 c1 c0 delayed vdd_dut 0 deskew
xtree delayed cke cko ck4ref vdd_tree 0 clkbuf
ccke cke 0 {cclock}
ccko cko 0 {cclock}
cck4ref ck4ref 0 {cclock}

* keep only the probed nets, to hold memory and time down
.save v(strobe) v(delayed) v(cke) v(cko) v(ck4ref) i(vdut)
.param tstop={69*window}
.tran 5p {tstop} 0 5p

.control
run
let vmid = vdd_level / 2
let ps = 1e12
let ui = period / 2

* supply power over two strobe periods at code 63
let t_end = 65 * window
let t_begin = t_end - 2 * period
meas tran idut avg i(vdut) from=$&t_begin to=$&t_end > /dev/null
let power = -idut * vdd_level * 1e3
echo "deskew_power_mw = $&power"

* phase of out against in, rising and falling, at the end of each code's window
* Phases lie in 0 to one period and are unwrapped code by code, which holds
* while every step is under half a period.
let phase_rise = vector(64)
let phase_fall = vector(64)
let k = 0
while k < 64
  let t_late = (k + 2) * window - period
  let t_out = -1
  let t_in = -1
  meas tran t_out when v(delayed)=$&vmid rise=1 td=$&t_late > /dev/null
  let t_look = t_out - period
  meas tran t_in when v(strobe)=$&vmid rise=1 td=$&t_look > /dev/null
  if t_out < 0 | t_in < 0 | t_in > t_out
    echo "deskew rising edge of code $&k failed"
  end
  let phase_rise[k] = t_out - t_in
  let t_out = -1
  let t_in = -1
  meas tran t_out when v(delayed)=$&vmid fall=1 td=$&t_late > /dev/null
  let t_look = t_out - period
  meas tran t_in when v(strobe)=$&vmid fall=1 td=$&t_look > /dev/null
  if t_out < 0 | t_in < 0 | t_in > t_out
    echo "deskew falling edge of code $&k failed"
  end
  let phase_fall[k] = t_out - t_in
  let k = k + 1
end

* unwrap into delays
let delay_rise = phase_rise
let delay_fall = phase_fall
let shift = phase_fall[0] - phase_rise[0]
if shift > ui
  let delay_fall[0] = phase_fall[0] - period
end
if shift < -ui
  let delay_fall[0] = phase_fall[0] + period
end
let k = 1
while k < 64
  let step = phase_rise[k] - phase_rise[k - 1]
  let step = step - period * floor(step / period + 0.5)
  let delay_rise[k] = delay_rise[k - 1] + step
  let step = phase_fall[k] - phase_fall[k - 1]
  let step = step - period * floor(step / period + 0.5)
  let delay_fall[k] = delay_fall[k - 1] + step
  let k = k + 1
end

* delay per code, steps, range and rise-fall difference
let largest = -1
let smallest = 1
let mismatch = 0
let k = 0
while k < 64
  let rise_ps = delay_rise[k] * ps
  let fall_ps = delay_fall[k] * ps
  if k < 10
    echo "delay_rise_c0$&k = $&rise_ps"
    echo "delay_fall_c0$&k = $&fall_ps"
  else
    echo "delay_rise_c$&k = $&rise_ps"
    echo "delay_fall_c$&k = $&fall_ps"
  end
  let difference = abs(delay_rise[k] - delay_fall[k])
  if difference > mismatch
    let mismatch = difference
  end
  if k > 0
    let step_rise = delay_rise[k] - delay_rise[k - 1]
    let step_fall = delay_fall[k] - delay_fall[k - 1]
    if step_rise > largest
      let largest = step_rise
    end
    if step_fall > largest
      let largest = step_fall
    end
    if step_rise < smallest
      let smallest = step_rise
    end
    if step_fall < smallest
      let smallest = step_fall
    end
  end
  let k = k + 1
end
let largest_ui = largest / ui
let smallest_ui = smallest / ui
let range_ui = (delay_rise[63] - delay_rise[0] + delay_fall[63] - delay_fall[0]) / 2 / ui
let mismatch_ps = mismatch * ps
echo "deskew_step_max_ui = $&largest_ui"
echo "deskew_step_min_ui = $&smallest_ui"
echo "deskew_range_ui = $&range_ui"
echo "deskew_rise_fall_ps = $&mismatch_ps"

* shortest pulse at the clock tree's outputs over the sweep and the jumps
let t_start = 2 * window
let t_stop = 69 * window - period
let shortest = period
foreach clock cke cko ck4ref
  let t_last = -1
  meas tran t_last when v($clock)=$&vmid cross=1 td=$&t_start > /dev/null
  if t_last < 0
    echo "deskew $clock never crosses"
  end
  let pulses = 0
  while t_last < t_stop
    let t_next = -1
    let t_after = t_last + 1p
    meas tran t_next when v($clock)=$&vmid cross=1 td=$&t_after > /dev/null
    if t_next < 0
      let t_next = t_stop
    end
    let width = t_next - t_last
    if width < shortest & t_next < t_stop
      let shortest = width
    end
    let t_last = t_next
    let pulses = pulses + 1
  end
  echo "$clock: $&pulses pulses"
end
let shortest_pct = 100 * shortest / period
echo "deskew_pulse_min_pct = $&shortest_pct"
.endc
.end
