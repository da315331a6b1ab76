Front end block bench

* defaults a caller may change
* irx is the far end's Norton peak and itx the local driver's; about half of each enters a 50 ohm stage.
* weight scales the replica against a quarter of itx (code 47).
.param irx=1.26m
.param itx=2m
.param weight=1
.param echo=1
.param drive=1
.param cslicer=10f
.param cpad=200f
.param rline=50
.csparam irx_peak={irx}
.csparam itx_peak={itx}
.csparam vdd_level={vdd}

* supplies and bias line
vdd vdd 0 {vdd}
vtt vtt 0 {vdd/2}
xbias vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 W=12 L=0.5 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 nrd=0.0242 nrs=0.0242 sa=0 sb=0 sd=0
ibias vbp 0 100u

* idle txdrv at each pad and idle echo_dac at each copy input, for their output capacitance
idrive vdd drive_ref 100u
xdrive_bias drive_ref vbn_idle vbp_idle vdd 0 bias

* both drivers with PRBS7, on a supply of its own
vtxbits txbits 0 pwl(
+ 0.000n 1 3.000n 1 3.100n -1 4.000n -1 4.100n 1 8.000n 1 8.100n -1 9.000n -1
+ 9.100n 1 11.000n 1 11.100n -1 14.000n -1 14.100n 1 16.000n 1 16.100n -1 17.000n -1
+ 17.100n 1 18.000n 1 18.100n -1 20.000n -1 20.100n 1 21.000n 1 21.100n -1 22.000n -1
+ 22.100n 1 25.000n 1 25.100n -1 26.000n -1 26.100n 1 29.000n 1 29.100n -1 31.000n -1
+ 31.100n 1 33.000n 1 33.100n -1 35.000n -1 35.100n 1 36.000n 1 36.100n -1 37.000n -1
+ 37.100n 1 38.000n 1 38.100n -1 39.000n -1 39.100n 1 40.000n 1 40.100n -1 41.000n -1
+ 41.100n 1 48.000n 1 48.100n -1 54.000n -1 54.100n 1 55.000n 1 55.100n -1 60.000n -1
+ 60.100n 1 62.000n 1 62.100n -1 66.000n -1 66.100n 1 67.000n 1 67.100n -1 68.000n -1
+ 68.100n 1 69.000n 1 69.100n -1 72.000n -1 72.100n 1 76.000n 1 76.100n -1 78.000n -1
+ 78.100n 1 79.000n 1 79.100n -1 82.000n -1 82.100n 1 83.000n 1 83.100n -1 84.000n -1
+ 84.100n 1 86.000n 1 86.100n -1 88.000n -1 88.100n 1 91.000n 1 91.100n -1 92.000n -1
+ 92.100n 1 93.000n 1 93.100n -1 94.000n -1 94.100n 1 95.000n 1 95.100n -1 97.000n -1
+ 97.100n 1 102.000n 1 102.100n -1 103.000n -1 103.100n 1 104.000n 1 104.100n -1 108.000n -1
+ 108.100n 1 111.000n 1 111.100n -1 114.000n -1 114.100n 1 115.000n 1 115.100n -1 117.000n -1
+ 117.100n 1 118.000n 1 118.100n -1 120.000n -1 120.100n 1 122.000n 1 122.100n -1 123.000n -1
+ 123.100n 1 125.000n 1 125.100n -1 126.000n -1 126.100n 1 127.000n 1 127.100n -1 128.000n -1
+ 128.100n 1)
vrxbits rxbits 0 pwl(
+ 0.000n -1 8.300n -1 8.400n 1 9.300n 1 9.400n -1 14.300n -1 14.400n 1 16.300n 1
+ 16.400n -1 20.300n -1 20.400n 1 21.300n 1 21.400n -1 22.300n -1 22.400n 1 23.300n 1
+ 23.400n -1 26.300n -1 26.400n 1 30.300n 1 30.400n -1 32.300n -1 32.400n 1 33.300n 1
+ 33.400n -1 36.300n -1 36.400n 1 37.300n 1 37.400n -1 38.300n -1 38.400n 1 40.300n 1
+ 40.400n -1 42.300n -1 42.400n 1 45.300n 1 45.400n -1 46.300n -1 46.400n 1 47.300n 1
+ 47.400n -1 48.300n -1 48.400n 1 49.300n 1 49.400n -1 51.300n -1 51.400n 1 56.300n 1
+ 56.400n -1 57.300n -1 57.400n 1 58.300n 1 58.400n -1 62.300n -1 62.400n 1 65.300n 1
+ 65.400n -1 68.300n -1 68.400n 1 69.300n 1 69.400n -1 71.300n -1 71.400n 1 72.300n 1
+ 72.400n -1 74.300n -1 74.400n 1 76.300n 1 76.400n -1 77.300n -1 77.400n 1 79.300n 1
+ 79.400n -1 80.300n -1 80.400n 1 81.300n 1 81.400n -1 82.300n -1 82.400n 1 84.300n 1
+ 84.400n -1 85.300n -1 85.400n 1 89.300n 1 89.400n -1 90.300n -1 90.400n 1 92.300n 1
+ 92.400n -1 95.300n -1 95.400n 1 97.300n 1 97.400n -1 98.300n -1 98.400n 1 99.300n 1
+ 99.400n -1 101.300n -1 101.400n 1 102.300n 1 102.400n -1 103.300n -1 103.400n 1 106.300n 1
+ 106.400n -1 107.300n -1 107.400n 1 110.300n 1 110.400n -1 112.300n -1 112.400n 1 114.300n 1
+ 114.400n -1 116.300n -1 116.400n 1 117.300n 1 117.400n -1 118.300n -1 118.400n 1 119.300n 1
+ 119.400n -1 120.300n -1 120.400n 1 121.300n 1 121.400n -1 122.300n -1 122.400n 1)
vdm vddm 0 {vdd}
xm pm_in repm outpm outnm vbp vddm 0 frontend
vsm pm pm_in 0
rlm pm vtt {rline}
cpm pm 0 {cpad}
xtxm 0 vdd vdd 0 pm vbn_idle vbp_idle vdd 0 txdrv
xechom 0 vdd vdd 0 vdd 0 vdd vdd vdd vdd repm vbn_idle vbp_idle vdd 0 echo_dac
im 0 pm dc 0 ac 1
grx 0 pm rxbits 0 {irx*drive}
gtx 0 pm txbits 0 {itx*drive}
grep 0 repm txbits 0 {-itx*weight*drive/4}
clm1 outpm 0 {cslicer}
clm2 outnm 0 {cslicer}

* one local edge, echo and replica switched on by the passes
vstep step 0 pwl(0 -1 1n -1 1.1n 1)
xb pb repb outb1 outb2 vbp vdd 0 frontend
rlb pb vtt {rline}
cpb pb 0 {cpad}
xtxb 0 vdd vdd 0 pb vbn_idle vbp_idle vdd 0 txdrv
xechob 0 vdd vdd 0 vdd 0 vdd vdd vdd vdd repb vbn_idle vbp_idle vdd 0 echo_dac
gbe 0 pb step 0 {itx*echo}
gbr 0 repb step 0 {-itx*weight/4}
clb1 outb1 0 {cslicer}
clb2 outb2 0 {cslicer}

* follower alone for its transfer curve
vfin fin 0 0.9
xf fin fout vbp vdd 0 fvf
clf fout 0 {cslicer}

.control
* stage input resistance and transimpedance, drivers quiet
alterparam drive=0
reset
ac lin 1 1meg 1meg
let rin = real(v(pm)/i(vsm))
let zt = abs(v(xm.tout)/i(vsm))
echo "fe_rin_ohm = $&rin"
echo "fe_zt_ohm = $&zt"

* converter gain over the received swing, copy quiet
let lo = -irx_peak
let hi = irx_peak
let st = irx_peak/20
dc im $&lo $&hi $&st
let diff = v(xm.sp) - v(xm.sn)
let tout = v(xm.tout)
let last = length(diff) - 1
let gain = abs((diff[last] - diff[0])/(tout[last] - tout[0]))
echo "s2d_gain = $&gain"

* stage straight-line deviation over +-350 mV at its output
dc im -6m 6m 0.05m
let x = i(vsm)
let y = v(xm.tout)
let y0 = y[120]
let m = abs(y - y0) le 0.35
let w = mean(m)
let mx = mean(m*x)/w
let my = mean(m*y)/w
let slope = mean(m*(x - mx)*(y - my))/mean(m*(x - mx)*(x - mx))
let dev = vecmax(m*abs(y - my - slope*(x - mx)))
let span = vecmax(m*(y - y0)) - vecmin(m*(y - y0))
let stage_linearity = 100*dev/span
echo "tia_linearity_pct = $&stage_linearity"

* stage swing with both drivers' peak currents summed at the pad, the line taking its share
let ipeak = itx_peak + irx_peak
let lo = -ipeak
let hi = ipeak
let st = ipeak/40
dc im $&lo $&hi $&st
let x = i(vsm)
let y = v(xm.tout)
let mx = mean(x)
let my = mean(y)
let slope = mean((x - mx)*(y - my))/mean((x - mx)*(x - mx))
let dev = vecmax(abs(y - my - slope*(x - mx)))
let swing = vecmax(y) - vecmin(y)
let stage_swing = 1000*swing
let stage_linearity = 100*dev/swing
let stage_input = 500*(vecmax(x) - vecmin(x))
echo "stage_swing_mv = $&stage_swing"
echo "stage_linearity_pct = $&stage_linearity"
echo "stage_input_ma = $&stage_input"

* Match the weight on the settled steps, so that the figure is the difference in shape alone.
* echo step alone
alterparam weight=0
reset
tran 1p 4n 0 2p
let db = v(xb.sp) - v(xb.sn)
meas tran d0 find db at=0.95n > /dev/null
meas tran d1 find db at=3.9n > /dev/null
let step_echo = d1 - d0
set echo_step = "$&step_echo"

* echo step at the followers, 1/32 UI apart from 4 points before the edge midpoint
let follower = v(outb1) - v(outb2)
let index = 0
while index < 96
  let at = 1.05n + (index - 4)*31.25p
  meas tran level find follower at=$&at > /dev/null
  echo "fe_echo_step_$&index = $&level"
  let index = index + 1
end

* replica step alone at the nominal weight
alterparam echo=0
alterparam weight=1
reset
tran 1p 4n 0 2p
let db = v(xb.sp) - v(xb.sn)
meas tran d0 find db at=0.95n > /dev/null
meas tran d1 find db at=3.9n > /dev/null
let step_replica = d1 - d0
set replica_step = "$&step_replica"

* replica step at the followers, 1/32 UI apart from 4 points before the edge midpoint
let follower = v(outb1) - v(outb2)
let index = 0
while index < 96
  let at = 1.05n + (index - 4)*31.25p
  meas tran level find follower at=$&at > /dev/null
  echo "fe_replica_step_$&index = $&level"
  let index = index + 1
end
let w = -$echo_step/step_replica
set weight_match = "$&w"

* both, then trim the weight on the settled residual
alterparam echo=1
alterparam weight=$weight_match
reset
tran 1p 4n 0 2p
let db = v(xb.sp) - v(xb.sn)
meas tran d0 find db at=0.95n > /dev/null
meas tran d1 find db at=3.9n > /dev/null
let w = $weight_match - (d1 - d0)/$replica_step
set weight_match = "$&w"

* residual over one UI after the edge
alterparam weight=$weight_match
reset
tran 1p 4n 0 2p
let db = v(xb.sp) - v(xb.sn)
meas tran d0 find db at=0.95n > /dev/null
let residual = abs(db - d0)
meas tran peak max residual from=1n to=2n > /dev/null
let diff_pct = 100*peak/abs($echo_step)
echo "echo_replica_diff_pct = $&diff_pct"
echo "replica_weight = $weight_match"

* both drivers active at the matched weight
alterparam drive=1
reset
* 5 ps steps over the 130 ns; against 2 ps, at tt, the figures moved by 0.02 mV at most
tran 5p 130n 0 5p
meas tran pmax max v(outpm) from=10n to=130n > /dev/null
meas tran pmin min v(outpm) from=10n to=130n > /dev/null
meas tran nmax max v(outnm) from=10n to=130n > /dev/null
meas tran nmin min v(outnm) from=10n to=130n > /dev/null
let pswing = 1000*(pmax - pmin)
let nswing = 1000*(nmax - nmin)
echo "fvf_p_swing_mv = $&pswing"
echo "fvf_n_swing_mv = $&nswing"
meas tran spmax max v(xm.sp) from=10n to=130n > /dev/null
meas tran spmin min v(xm.sp) from=10n to=130n > /dev/null
meas tran snmax max v(xm.sn) from=10n to=130n > /dev/null
meas tran snmin min v(xm.sn) from=10n to=130n > /dev/null
meas tran iavg avg i(vdm) from=10n to=130n > /dev/null
let power = -1000*vdd_level*iavg
echo "frontend_power_mw = $&power"

* levels at the followers by received and local bit, late in each UI, for the converter's
* mix of echo and signal
let diff = v(outpm) - v(outnm)
let sum_11 = 0
let sum_10 = 0
let sum_01 = 0
let sum_00 = 0
let count_11 = 0
let count_10 = 0
let count_01 = 0
let count_00 = 0
let k = 12
while k < 128
  let at = k*1n + 0.9n
  meas tran level find diff at=$&at > /dev/null
  meas tran received find v(rxbits) at=$&at > /dev/null
  meas tran sent find v(txbits) at=$&at > /dev/null
  if received > 0
    if sent > 0
      let sum_11 = sum_11 + level
      let count_11 = count_11 + 1
    else
      let sum_10 = sum_10 + level
      let count_10 = count_10 + 1
    end
  else
    if sent > 0
      let sum_01 = sum_01 + level
      let count_01 = count_01 + 1
    else
      let sum_00 = sum_00 + level
      let count_00 = count_00 + 1
    end
  end
  let k = k + 1
end
let mix_one = 1000*(sum_11/count_11 - sum_10/count_10)
let mix_zero = 1000*(sum_01/count_01 - sum_00/count_00)
let rx_swing = 500*(sum_11/count_11 + sum_10/count_10 - sum_01/count_01 - sum_00/count_00)
let mix_mean = 250*(sum_11/count_11 + sum_10/count_10 + sum_01/count_01 + sum_00/count_00)
let itx_ma = itx_peak*1e3
let irx_ma = irx_peak*1e3
echo "fe_mix_one_mv = $&mix_one"
echo "fe_mix_zero_mv = $&mix_zero"
echo "fe_rx_swing_mv = $&rx_swing"
echo "fe_mix_mean_mv = $&mix_mean"
echo "fe_itx_ma = $&itx_ma"
echo "fe_irx_ma = $&irx_ma"

* follower straight-line deviation over its input swing
let flo = min(spmin, snmin)
let fhi = max(spmax, snmax)
let fst = (fhi - flo)/50
dc vfin $&flo $&fhi $&fst
let x = v(fin)
let y = v(fout)
let mx = mean(x)
let my = mean(y)
let slope = mean((x - mx)*(y - my))/mean((x - mx)*(x - mx))
let dev = vecmax(abs(y - my - slope*(x - mx)))
let span = vecmax(y) - vecmin(y)
let linearity = 100*dev/span
echo "fvf_gain_error_pct = $&linearity"
echo "fvf_gain = $&slope"

* offset and noise at the slicer input, drivers quiet
alterparam drive=0
reset
op
let offset = 1000*(v(outpm) - v(outnm))
echo "fe_idle_offset_mv = $&offset"
* The integrated noise is the current plot after the noise run.
noise v(outpm,outnm) im dec 20 1meg 30g
let noise = 1000*onoise_total
echo "fe_noise_mv = $&noise"
.endc
.end
