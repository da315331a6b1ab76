Deskew cell block bench

* defaults a caller may change
.param period=2n
.param cclock=10f
.param tmeasure=12n
.param window=6n
.csparam period={period}
.csparam tmeasure={tmeasure}
.csparam window={window}
.csparam vdd_level={vdd}

* supplies, one for each power that is printed
vdut vdd_dut 0 {vdd}
vodd vdd_odd 0 {vdd}
vsource vdd_source 0 {vdd}
vtree vdd_tree 0 {vdd}

* strobe source: clk_shaper's output inverter with real edges
vstrobe strobe_src 0 pulse(0 {vdd} 0.5n 60p 60p {period/2-60p} {period})
xsn1 strobe_mid strobe_src 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
xsp1 strobe_mid strobe_src vdd_source vdd_source sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
xsn2 strobe strobe_mid 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=4 m=4
xsp2 strobe strobe_mid vdd_source vdd_source sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=4 m=4

* six more of the byte's deskew inputs and the strobe wire across the byte
* The seventh is the odd-code cell below.
xon strobe_other strobe 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 mult=6 m=6
xop strobe_other strobe vdd_source vdd_source sky130_fd_pr__pfet_01v8 L=0.15 W=0.63 nf=1 ad=0.1827 as=0.1827 pd=1.84 ps=1.84 nrd=0.46 nrs=0.46 sa=0 sb=0 sd=0 mult=6 m=6
cwire strobe 0 40f

* even codes: code 0 until tmeasure, then code 1 and code 2 for a window each
* Jumps over many codes on a running strobe are run by bench/deskew_sweep.sp.
vcode0 code0 0 pwl(0 0 {tmeasure} 0 {tmeasure+100p} {vdd} {tmeasure+window} {vdd}
+ {tmeasure+window+100p} 0)
vcode1 code1 0 pwl(0 0 {tmeasure+window} 0 {tmeasure+window+100p} {vdd})
vzero zero 0 0
rcode0 code0 c0 1k
rcode1 code1 c1 1k

* odd codes: code 1 held throughout
vodd_code odd_code 0 {vdd}

* cells under test, each loaded by clkbuf with a clock pin on each output
xdut strobe zero zero zero zero c1 c0 delayed vdd_dut 0 deskew
xtree delayed cke cko ck4ref vdd_tree 0 clkbuf
ccke cke 0 {cclock}
ccko cko 0 {cclock}
cck4ref ck4ref 0 {cclock}
xodd strobe zero zero zero zero zero odd_code delayed_odd vdd_odd 0 deskew
xtree_odd delayed_odd cke_odd cko_odd ck4ref_odd vdd_tree 0 clkbuf
ccke_odd cke_odd 0 {cclock}
ccko_odd cko_odd 0 {cclock}
cck4ref_odd ck4ref_odd 0 {cclock}

* keep only the probed nets, to hold memory and time down
.save v(strobe) v(delayed) v(delayed_odd) v(cke) v(cko) v(ck4ref) i(vdut) v(xdut.t0)
+ v(xdut.t1) v(xdut.t2) v(xdut.t3) v(xdut.t4) v(xdut.t5) v(xdut.t6) v(xdut.t7) v(xdut.t8)
+ v(xdut.t9) v(xdut.t10) v(xdut.t11) v(xdut.t12) v(xdut.t13) v(xdut.t14) v(xdut.t15)
+ v(xdut.t16) v(xdut.t17) v(xdut.t18) v(xdut.t19) v(xdut.t20) v(xdut.t21) v(xdut.t22)
+ v(xdut.t23) v(xdut.t24) v(xdut.t25) v(xdut.t26) v(xdut.t27) v(xdut.t28) v(xdut.t29)
+ v(xdut.t30) v(xdut.t31) v(xodd.t0) v(xodd.t1) v(xodd.t2) v(xodd.t3) v(xodd.t4) v(xodd.t5)
+ v(xodd.t6) v(xodd.t7) v(xodd.t8) v(xodd.t9) v(xodd.t10) v(xodd.t11) v(xodd.t12) v(xodd.t13)
+ v(xodd.t14) v(xodd.t15) v(xodd.t16) v(xodd.t17) v(xodd.t18) v(xodd.t19) v(xodd.t20)
+ v(xodd.t21) v(xodd.t22) v(xodd.t23) v(xodd.t24) v(xodd.t25) v(xodd.t26) v(xodd.t27)
+ v(xodd.t28) v(xodd.t29) v(xodd.t30) v(xodd.t31)
.param tstop={tmeasure+2*window}
.csparam tstop={tstop}
.tran 5p {tstop} 0 5p

.control
run
let vmid = vdd_level / 2
let ps = 1e12
let ui = period / 2

* supply power over two strobe periods at code 0
let t_begin = tmeasure - 2 * period
meas tran idut avg i(vdut) from=$&t_begin to=$&tmeasure > /dev/null
let power = -idut * vdd_level * 1e3
echo "deskew_power_mw = $&power"

* delay of each even and odd code from its held cell: the cell's own delay at
* code 0 or 1, and the tap's delay along the chain against tap 0
* Every phase is taken two periods before tmeasure and unwrapped along
* the chain, which holds while each tap adds less than half a period.
let t_ref = tmeasure - 2 * period
let rise_all = vector(64)
let fall_all = vector(64)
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
    set tap = xdut.t
    set output = delayed
  else
    set tap = xodd.t
    set output = delayed_odd
  end
  let t_in = -1
  meas tran t_in when v(strobe)=$&vmid $edge=1 td=$&t_ref > /dev/null
  if t_in < 0
    echo "deskew strobe edge of pass $&pass failed"
  end
  let delays = vector(32)
  let previous = 0
  let k = 0
  while k < 32
    let t_tap = -1
    let t_look = t_in - 0.5 * period
    meas tran t_tap when v($tap$&k)=$&vmid $edge=1 td=$&t_look > /dev/null
    if t_tap < 0
      echo "deskew tap $&k of pass $&pass failed"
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
    echo "deskew output of pass $&pass failed"
  end
  let k = 0
  while k < 32
    let code = 2 * k + first
    let delay_ps = (t_out - t_in + delays[k] - delays[0]) * ps
    echo "$name$&code = $&delay_ps"
    if pass < 2
      let rise_all[code] = delay_ps
    else
      let fall_all[code] = delay_ps
    end
    let k = k + 1
  end
  let pass = pass + 1
end

* steps, range and rise-fall difference over the codes
let largest = -1e6
let smallest = 1e6
let mismatch = 0
let k = 0
while k < 64
  let difference = abs(rise_all[k] - fall_all[k])
  if difference > mismatch
    let mismatch = difference
  end
  if k > 0
    let step_rise = rise_all[k] - rise_all[k - 1]
    let step_fall = fall_all[k] - fall_all[k - 1]
    let largest = max(largest, max(step_rise, step_fall))
    let smallest = min(smallest, min(step_rise, step_fall))
  end
  let k = k + 1
end
let ui_ps = ui * ps
let largest_ui = largest / ui_ps
let smallest_ui = smallest / ui_ps
let range_ui = (rise_all[63] - rise_all[0] + fall_all[63] - fall_all[0]) / 2 / ui_ps
echo "deskew_step_max_ui = $&largest_ui"
echo "deskew_step_min_ui = $&smallest_ui"
echo "deskew_range_ui = $&range_ui"
echo "deskew_rise_fall_ps = $&mismatch"

* shortest pulse at the clock tree's outputs while the code changes
let t_start = tmeasure - period
let t_stop = tstop - period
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
  echo "deskew $clock: $&pulses edges while the code changes"
end
let shortest_pct = 100 * shortest / period
echo "deskew_pulse_min_pct = $&shortest_pct"
.endc
.end
