Slicer, demux and clock tree block bench
.param cm=1.3
.param vin=20m
.param rsrc=100
.param rclk=500
.param tclk=0.28n
.param code_e=0
.param code_o=0
.param voff_e=0
.param voff_o=0
.func bit(c,k) {floor((c-64*floor(c/64))/pow(2,k)) - 2*floor((c-64*floor(c/64))/pow(2,k+1))}

* supply each block on its own
Vdd vdd 0 {vdd}
Vddc vddc 0 {vdd}
Vdde vdde 0 {vdd}
Vddo vddo 0 {vdd}
Vddm vddm 0 {vdd}

* bias vbn with one unit of the bias contract
Ibias vdd vbn 100u
Xbias vbn vbn 0 0 sky130_fd_pr__nfet_01v8 W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725

* drive the tree like the clk_shaper output, 500 MHz
Vclk clkr 0 pulse(0 {vdd} {tclk} 50p 50p 950p 2n)
Rclk clkr clkin {rclk}
Xclkbuf clkin cke cko ck4ref vddc 0 clkbuf

* drive each slicer like a follower pair, PRBS7 at 1 Gb/s plus a dc offset
Vdpe dpe 0 pwl(0 {cm+vin/2} 0.975n {cm+vin/2} 1.025n {cm-vin/2} 4.975n {cm-vin/2} 5.025n {cm+vin/2} 5.975n {cm+vin/2} 6.025n {cm-vin/2} 6.975n {cm-vin/2} 7.025n {cm+vin/2} 7.975n {cm+vin/2} 8.025n {cm-vin/2} 10.975n {cm-vin/2} 11.025n {cm+vin/2} 14.975n {cm+vin/2} 15.025n {cm-vin/2} 16.975n {cm-vin/2} 17.025n {cm+vin/2} 17.975n {cm+vin/2} 18.025n {cm-vin/2} 20.975n {cm-vin/2} 21.025n {cm+vin/2} 21.975n {cm+vin/2} 22.025n {cm-vin/2} 22.975n {cm-vin/2} 23.025n {cm+vin/2} 24.975n {cm+vin/2} 25.025n {cm-vin/2} 26.975n {cm-vin/2} 27.025n {cm+vin/2} 29.975n {cm+vin/2} 30.025n {cm-vin/2} 30.975n {cm-vin/2} 31.025n {cm+vin/2} 31.975n {cm+vin/2} 32.025n {cm-vin/2} 32.975n {cm-vin/2} 33.025n {cm+vin/2} 33.975n {cm+vin/2} 34.025n {cm-vin/2} 35.975n {cm-vin/2} 36.025n {cm+vin/2} 40.975n {cm+vin/2} 41.025n {cm-vin/2} 41.975n {cm-vin/2} 42.025n {cm+vin/2} 42.975n {cm+vin/2} 43.025n {cm-vin/2} 46.975n {cm-vin/2} 47.025n {cm+vin/2})
Vdne dne 0 pwl(0 {cm-vin/2} 0.975n {cm-vin/2} 1.025n {cm+vin/2} 4.975n {cm+vin/2} 5.025n {cm-vin/2} 5.975n {cm-vin/2} 6.025n {cm+vin/2} 6.975n {cm+vin/2} 7.025n {cm-vin/2} 7.975n {cm-vin/2} 8.025n {cm+vin/2} 10.975n {cm+vin/2} 11.025n {cm-vin/2} 14.975n {cm-vin/2} 15.025n {cm+vin/2} 16.975n {cm+vin/2} 17.025n {cm-vin/2} 17.975n {cm-vin/2} 18.025n {cm+vin/2} 20.975n {cm+vin/2} 21.025n {cm-vin/2} 21.975n {cm-vin/2} 22.025n {cm+vin/2} 22.975n {cm+vin/2} 23.025n {cm-vin/2} 24.975n {cm-vin/2} 25.025n {cm+vin/2} 26.975n {cm+vin/2} 27.025n {cm-vin/2} 29.975n {cm-vin/2} 30.025n {cm+vin/2} 30.975n {cm+vin/2} 31.025n {cm-vin/2} 31.975n {cm-vin/2} 32.025n {cm+vin/2} 32.975n {cm+vin/2} 33.025n {cm-vin/2} 33.975n {cm-vin/2} 34.025n {cm+vin/2} 35.975n {cm+vin/2} 36.025n {cm-vin/2} 40.975n {cm-vin/2} 41.025n {cm+vin/2} 41.975n {cm+vin/2} 42.025n {cm-vin/2} 42.975n {cm-vin/2} 43.025n {cm+vin/2} 46.975n {cm+vin/2} 47.025n {cm-vin/2})
Voffe offe dpe {voff_e}
Rpe offe inpe {rsrc}
Rne dne inne {rsrc}
Vdpo dpo 0 pwl(0 {cm+vin/2} 0.975n {cm+vin/2} 1.025n {cm-vin/2} 4.975n {cm-vin/2} 5.025n {cm+vin/2} 5.975n {cm+vin/2} 6.025n {cm-vin/2} 6.975n {cm-vin/2} 7.025n {cm+vin/2} 7.975n {cm+vin/2} 8.025n {cm-vin/2} 10.975n {cm-vin/2} 11.025n {cm+vin/2} 14.975n {cm+vin/2} 15.025n {cm-vin/2} 16.975n {cm-vin/2} 17.025n {cm+vin/2} 17.975n {cm+vin/2} 18.025n {cm-vin/2} 20.975n {cm-vin/2} 21.025n {cm+vin/2} 21.975n {cm+vin/2} 22.025n {cm-vin/2} 22.975n {cm-vin/2} 23.025n {cm+vin/2} 24.975n {cm+vin/2} 25.025n {cm-vin/2} 26.975n {cm-vin/2} 27.025n {cm+vin/2} 29.975n {cm+vin/2} 30.025n {cm-vin/2} 30.975n {cm-vin/2} 31.025n {cm+vin/2} 31.975n {cm+vin/2} 32.025n {cm-vin/2} 32.975n {cm-vin/2} 33.025n {cm+vin/2} 33.975n {cm+vin/2} 34.025n {cm-vin/2} 35.975n {cm-vin/2} 36.025n {cm+vin/2} 40.975n {cm+vin/2} 41.025n {cm-vin/2} 41.975n {cm-vin/2} 42.025n {cm+vin/2} 42.975n {cm+vin/2} 43.025n {cm-vin/2} 46.975n {cm-vin/2} 47.025n {cm+vin/2})
Vdno dno 0 pwl(0 {cm-vin/2} 0.975n {cm-vin/2} 1.025n {cm+vin/2} 4.975n {cm+vin/2} 5.025n {cm-vin/2} 5.975n {cm-vin/2} 6.025n {cm+vin/2} 6.975n {cm+vin/2} 7.025n {cm-vin/2} 7.975n {cm-vin/2} 8.025n {cm+vin/2} 10.975n {cm+vin/2} 11.025n {cm-vin/2} 14.975n {cm-vin/2} 15.025n {cm+vin/2} 16.975n {cm+vin/2} 17.025n {cm-vin/2} 17.975n {cm-vin/2} 18.025n {cm+vin/2} 20.975n {cm+vin/2} 21.025n {cm-vin/2} 21.975n {cm-vin/2} 22.025n {cm+vin/2} 22.975n {cm+vin/2} 23.025n {cm-vin/2} 24.975n {cm-vin/2} 25.025n {cm+vin/2} 26.975n {cm+vin/2} 27.025n {cm-vin/2} 29.975n {cm-vin/2} 30.025n {cm+vin/2} 30.975n {cm+vin/2} 31.025n {cm-vin/2} 31.975n {cm-vin/2} 32.025n {cm+vin/2} 32.975n {cm+vin/2} 33.025n {cm-vin/2} 33.975n {cm-vin/2} 34.025n {cm+vin/2} 35.975n {cm+vin/2} 36.025n {cm-vin/2} 40.975n {cm-vin/2} 41.025n {cm+vin/2} 41.975n {cm+vin/2} 42.025n {cm-vin/2} 42.975n {cm-vin/2} 43.025n {cm+vin/2} 46.975n {cm+vin/2} 47.025n {cm-vin/2})
Voffo offo dpo {voff_o}
Rpo offo inpo {rsrc}
Rno dno inno {rsrc}

* set the offset codes
Vose5 ose5 0 {vdd*bit(code_e,5)}
Vose4 ose4 0 {vdd*bit(code_e,4)}
Vose3 ose3 0 {vdd*bit(code_e,3)}
Vose2 ose2 0 {vdd*bit(code_e,2)}
Vose1 ose1 0 {vdd*bit(code_e,1)}
Vose0 ose0 0 {vdd*bit(code_e,0)}
Voso5 oso5 0 {vdd*bit(code_o,5)}
Voso4 oso4 0 {vdd*bit(code_o,4)}
Voso3 oso3 0 {vdd*bit(code_o,3)}
Voso2 oso2 0 {vdd*bit(code_o,2)}
Voso1 oso1 0 {vdd*bit(code_o,1)}
Voso0 oso0 0 {vdd*bit(code_o,0)}

* connect slicers and demux as in rx
Xslicer_e inpe inne cke ose5 ose4 ose3 ose2 ose1 ose0 de deb vbn vdde 0 slicer
Xslicer_o inpo inno cko oso5 oso4 oso3 oso2 oso1 oso0 do dob vbn vddo 0 slicer
Vrst rstr 0 pwl(0 {vdd} 4.1n {vdd} 4.15n 0)
Rrst rstr rst 1k
Xdemux de do ck4ref cko rst q3 q2 q1 q0 ck4 vddm 0 demux

* load the outputs like des4to16 inputs
Cq3 q3 0 2f
Cq2 q2 0 2f
Cq1 q1 0 2f
Cq0 q0 0 2f
Cck4 ck4 0 2f

.control
set noaskquit

* Keep results and loop state in the const plot, because every run opens a new plot.
setplot const
compose bits values 1 0 0 0 0 1 0 1 0 0 0 1 1 1 1 0 0 1 0 0 0 1 0 1 1 0 0 1 1 1 0 1 0 1 0 0 1 1 1 1 1 0 1 0 0 0 0 1
compose amps values 10 5 2 1 0.5
compose span values 0.06 0.06 0.2 0.2
let vh = 0.9
let k = 0
let n = 0
let tsum = 0
let skew = 0
let best = 0
let shift = 0
let good = 0
let w = 0
let vmin = 1000
let done = 0
let step = 0
let right = 0
let pair = 0
let it = 0
let elo = 0
let ehi = 0
let olo = 0
let ohi = 0
let trip0 = 0
let trip1 = 0
let trip2 = 0
let trip3 = 0

* run the PRBS at 20 mV
tran 5p 41n 0 20p
let const.vh = v(vdd)[0]/2

* average block powers from 8 ns to 36 ns
meas tran ic avg i(vddc) from=8n to=36n > /dev/null
meas tran ie avg i(vdde) from=8n to=36n > /dev/null
meas tran io avg i(vddo) from=8n to=36n > /dev/null
meas tran im avg i(vddm) from=8n to=36n > /dev/null
let clkbuf_mw_v = -ic*vh*2e3
set clkbuf_mw = "$&clkbuf_mw_v"
let slicer_mw_v = -(ie+io)/2*vh*2e3
set slicer_mw = "$&slicer_mw_v"
let demux_mw_v = -im*vh*2e3
set demux_mw = "$&demux_mw_v"

* compare cke rises with cko falls
let const.k = 3
while k < 13
  meas tran ter when v(cke)=$&vh rise=$&k > /dev/null
  meas tran tof when v(cko)=$&vh fall=$&k > /dev/null
  let const.skew = skew + (tof - ter)/10
  let const.k = k + 1
end
let skew_ps_v = abs(skew)*1e12
set skew_ps = "$&skew_ps_v"

* time clock to q where the even decision changes
let const.k = 3
while k < 18
  meas tran tk when v(cke)=$&vh rise=$&k > /dev/null
  let b1 = bits[floor(tk*1e9)]
  let b0 = bits[floor(tk*1e9) - 2]
  if b1 ne b0
    meas tran tq when v(de)=$&vh cross=1 td=$&tk > /dev/null
    let const.tsum = tsum + tq - tk
    let const.n = n + 1
  end
  let const.k = k + 1
end
let tcq_ps_v = tsum/n*1e12
set tcq_ps = "$&tcq_ps_v"

* check eight words, read in the middle of each ck4 period, at every bit alignment
meas tran tw when v(ck4)=$&vh rise=1 > /dev/null
let const.shift = -8
while shift < 9
  let const.good = 1
  let const.w = 0
  while w < 8
    let tmid = tw + w*4e-9 + 2e-9
    let first = floor(tw*1e9) + w*4 + shift
    if first < 0
      let const.good = 0
    end
    if first > 44
      let const.good = 0
    end
    if good > 0
      meas tran r0 find v(q0) at=$&tmid > /dev/null
      meas tran r1 find v(q1) at=$&tmid > /dev/null
      meas tran r2 find v(q2) at=$&tmid > /dev/null
      meas tran r3 find v(q3) at=$&tmid > /dev/null
      if (r0 > vh) ne bits[first]
        let const.good = 0
      end
      if (r1 > vh) ne bits[first + 1]
        let const.good = 0
      end
      if (r2 > vh) ne bits[first + 2]
        let const.good = 0
      end
      if (r3 > vh) ne bits[first + 3]
        let const.good = 0
      end
    end
    let const.w = w + 1
  end
  if good > 0
    let const.best = 1
  end
  let const.shift = shift + 1
end
set demux_ok = "$&best"
destroy all

* sweep the input down until a decision is wrong at 0.9 ns after its edge
let const.step = 0
while step < 5
  if done < 1
    let amp = amps[step]*1e-3
    alterparam vin = $&amp
    reset
    tran 5p 6.6n 0 20p
    let const.right = 1
    let const.k = 1
    while k < 4
      meas tran te when v(cke)=$&vh rise=$&k > /dev/null
      meas tran to when v(cko)=$&vh rise=$&k > /dev/null
      let te9 = te + 0.9e-9
      let to9 = to + 0.9e-9
      meas tran se find v(de) at=$&te9 > /dev/null
      meas tran so find v(do) at=$&to9 > /dev/null
      if (se > vh) ne bits[floor(te*1e9)]
        let const.right = 0
      end
      if (so > vh) ne bits[floor(to*1e9)]
        let const.right = 0
      end
      let const.k = k + 1
    end
    if right > 0
      let const.vmin = amps[step]
    else
      let const.done = 1
    end
    destroy all
  end
  let const.step = step + 1
end
set vmin = "$&vmin"

* find the input at the threshold for codes 8, -8, 31 and -32 by bisection
alterparam vin = 0
let const.pair = 0
while pair < 2
  if pair = 0
    alterparam code_e = 8
    alterparam code_o = -8
  else
    alterparam code_e = 31
    alterparam code_o = -32
  end
  reset
  let const.elo = -span[2*pair]
  let const.ehi = span[2*pair]
  let const.olo = -span[2*pair+1]
  let const.ohi = span[2*pair+1]
  let const.it = 0
  while it < 9
    let em = (elo + ehi)/2
    let om = (olo + ohi)/2
    alter voffe dc = $&em
    alter voffo dc = $&om
    tran 5p 2.5n 0 20p
    meas tran se find v(de) at=1.4n > /dev/null
    meas tran so find v(do) at=2.4n > /dev/null
    if se > vh
      let const.ehi = em
    else
      let const.elo = em
    end
    if so > vh
      let const.ohi = om
    else
      let const.olo = om
    end
    destroy all
    let const.it = it + 1
  end
  if pair = 0
    let const.trip0 = (elo + ehi)/2
    let const.trip1 = (olo + ohi)/2
  else
    let const.trip2 = (elo + ehi)/2
    let const.trip3 = (olo + ohi)/2
  end
  let const.pair = pair + 1
end

* take the offset a code adds as minus the input that cancels it
let lsb_mv_v = -(trip0 - trip1)/16*1e3
set lsb_mv = "$&lsb_mv_v"
let range_mv_v = -(trip2 - trip3)/2*1e3
set range_mv = "$&range_mv_v"

echo "slicer_clk_q_ps = $tcq_ps"
echo "slicer_min_input_mv = $vmin"
echo "slicer_os_lsb_mv = $lsb_mv"
echo "slicer_os_range_mv = $range_mv"
echo "slicer_power_mw = $slicer_mw"
echo "demux_ok = $demux_ok"
echo "clkbuf_skew_ps = $skew_ps"
echo "clkbuf_power_mw = $clkbuf_mw"
echo "demux_power_mw = $demux_mw"

* offset at code 0, midway between the trips at codes 8 and -8
let offset_mv_v = -(trip0 + trip1)/2*1e3
echo "slicer_offset_mv = $&offset_mv_v"

* Find the aperture: the delay from the cke crossing to the instant at which the even
* decision follows an input edge. The input rises at 5 ns, so a late clock reads a one.
destroy all
setplot const
let buffer = 0
let lo = -400e-12
let hi = 400e-12
let edge = 0
let aperture = 0
alterparam code_e = 0
alterparam code_o = 0
alterparam vin = 0.1
alterparam tclk = 0.28n
reset
alter voffe dc = 0
alter voffo dc = 0
tran 5p 2.5n 0 20p
meas tran tfirst when v(cke)=$&vh rise=1 > /dev/null
let const.buffer = tfirst - 0.28e-9
destroy all
let const.it = 0
while it < 10
  let shift = (lo + hi)/2
  let start = 1e-9 - buffer + shift
  alterparam tclk = $&start
  reset
  alter voffe dc = 0
  alter voffo dc = 0
  tran 5p 6.5n 0 20p
  meas tran tclock when v(cke)=$&vh rise=1 td=4.4n > /dev/null
  let tread = tclock + 0.9e-9
  meas tran level find v(de) at=$&tread > /dev/null
  if level > vh
    let const.hi = shift
  else
    let const.lo = shift
  end
  let const.edge = tclock
  destroy all
  let const.it = it + 1
end
let const.aperture = (5e-9 - edge)*1e12
echo "slicer_aperture_ps = $&aperture"

* time ck4 after its ck4ref edge, and each q change after ck4
* A q wire is timed only at an edge where its mid-period value changes.
destroy all
setplot const
let ck4_delay = 0
let q_delay = 0
let q_count = 0
let edge_index = 2
alterparam tclk = 0.28n
alterparam vin = 0.02
reset
alter voffe dc = 0
alter voffo dc = 0
tran 5p 30n 0 20p
while edge_index < 6
  meas tran tck4 when v(ck4)=$&vh rise=$&edge_index > /dev/null
  let from = tck4 - 1.9e-9
  meas tran tref when v(ck4ref)=$&vh rise=1 td=$&from > /dev/null
  let const.ck4_delay = ck4_delay + (tck4 - tref)/4
  let before = tck4 - 2e-9
  let after = tck4 + 2e-9
  foreach wire q0 q1 q2 q3
    meas tran old find v($wire) at=$&before > /dev/null
    meas tran new find v($wire) at=$&after > /dev/null
    if (old > vh) ne (new > vh)
      meas tran tq when v($wire)=$&vh cross=1 td=$&tck4 > /dev/null
      let const.q_delay = q_delay + tq - tck4
      let const.q_count = q_count + 1
    end
  end
  let const.edge_index = edge_index + 1
end
if q_count < 1
  echo "demux timing failed: no q change in four ck4 periods"
end
let const.ck4_delay = ck4_delay*1e12
let const.q_delay = q_delay/q_count*1e12
echo "demux_ck4_delay_ps = $&ck4_delay"
echo "demux_clk_q_ps = $&q_delay"
.endc
.end
