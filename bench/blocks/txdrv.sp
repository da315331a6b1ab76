txdrv block bench: idle, run-mode mean and settled pad currents, tx power
.param wcode=47
.param cload=200f

* supplies and line
vdd vdd 0 {vdd}
vtt vtt 0 {vdd/2}
vbias vddb 0 {vdd}

* bias cell on a supply of its own
ibias vddb iref 100u
xbias iref vbn vbp vddb 0 bias

* quarter-rate clocks
* Start ck180 and ck270 high, so that the d0 window is open at t = 0 and the mux node
* has a driver in the operating point.
vck0 ck0_src 0 pulse(0 {vdd} 1.0n 50p 50p 1.95n 4n)
vck90 ck90_src 0 pulse(0 {vdd} 2.0n 50p 50p 1.95n 4n)
vck180 ck180_src 0 pulse({vdd} 0 1.0n 50p 50p 1.95n 4n)
vck270 ck270_src 0 pulse({vdd} 0 2.0n 50p 50p 1.95n 4n)
rck0 ck0_src ck0 100
rck90 ck90_src ck90 100
rck180 ck180_src ck180 100
rck270 ck270_src ck270 100

* data words, launched 150 ps after each ck0 crossing (mux4 needs 80 ps of hold):
* PRBS7 (seed 1111111) under idle, three words of ones, three of zeros,
* five of 1010, then 64 bits of PRBS7 from bit 16
vd0 d0_src 0 pwl( 0.000n 0 13.175n 0 13.225n {vdd} 29.175n {vdd} 29.225n 0 41.175n 0
+ 41.225n {vdd} 61.175n {vdd} 61.225n 0 65.175n 0 65.225n {vdd} 73.175n {vdd} 73.225n 0
+ 81.175n 0 81.225n {vdd} 93.175n {vdd} 93.225n 0 97.175n 0 97.225n {vdd} 101.175n {vdd}
+ 101.225n 0 105.175n 0 105.225n {vdd} 109.175n {vdd} 109.225n 0 117.175n 0 117.225n {vdd}
+ 125.175n {vdd} 125.225n 0)
rd0 d0_src d0 100
vd1 d1_src 0 pwl( 0.000n 0 13.175n 0 13.225n {vdd} 29.175n {vdd} 29.225n 0 69.175n 0
+ 69.225n {vdd} 73.175n {vdd} 73.225n 0 81.175n 0 81.225n {vdd} 89.175n {vdd} 89.225n 0
+ 93.175n 0 93.225n {vdd} 101.175n {vdd} 101.225n 0 105.175n 0 105.225n {vdd} 109.175n {vdd}
+ 109.225n 0 113.175n 0 113.225n {vdd} 121.175n {vdd} 121.225n 0)
rd1 d1_src d1 100
vd2 d2_src 0 pwl( 0.000n 0 5.175n 0 5.225n {vdd} 9.175n {vdd} 9.225n 0 17.175n 0
+ 17.225n {vdd} 29.175n {vdd} 29.225n 0 41.175n 0 41.225n {vdd} 65.175n {vdd} 65.225n 0
+ 69.175n 0 69.225n {vdd} 81.175n {vdd} 81.225n 0 85.175n 0 85.225n {vdd} 97.175n {vdd}
+ 97.225n 0 105.175n 0 105.225n {vdd} 113.175n {vdd} 113.225n 0 121.175n 0 121.225n {vdd}
+ 125.175n {vdd} 125.225n 0)
rd2 d2_src d2 100
vd3 d3_src 0 pwl( 0.000n 0 17.175n 0 17.225n {vdd} 29.175n {vdd} 29.225n 0 69.175n 0
+ 69.225n {vdd} 73.175n {vdd} 73.225n 0 93.175n 0 93.225n {vdd} 101.175n {vdd} 101.225n 0
+ 117.175n 0 117.225n {vdd} 121.175n {vdd} 121.225n 0)
rd3 d3_src d3 100

* idle until the first word of ones
vidle idle_src 0 pwl(0 {vdd} 16.000n {vdd} 16.050n 0)
ridle idle_src idle 100

* echo weight
vw5 w5_src 0 {vdd*(floor(wcode/32)-2*floor(wcode/64))}
rw5 w5_src w5 100
vw4 w4_src 0 {vdd*(floor(wcode/16)-2*floor(wcode/32))}
rw4 w4_src w4 100
vw3 w3_src 0 {vdd*(floor(wcode/8)-2*floor(wcode/16))}
rw3 w3_src w3 100
vw2 w2_src 0 {vdd*(floor(wcode/4)-2*floor(wcode/8))}
rw2 w2_src w2 100
vw1 w1_src 0 {vdd*(floor(wcode/2)-2*floor(wcode/4))}
rw1 w1_src w1 100
vw0 w0_src 0 {vdd*(floor(wcode/1)-2*floor(wcode/2))}
rw0 w0_src w0 100

* transmit path
xtx d0 d1 d2 d3 ck0 ck90 ck180 ck270 idle w5 w4 w3 w2 w1 w0 pad_drv rep_drv vbn vbp vdd 0 tx

* pad: line and stage to VDD/2, pad capacitance
vpad pad_drv pad 0
rline pad vtt 50
rstage pad vtt 50
cpad pad 0 {cload}

* replica input: quarter-scale pad side of tia_copy
vrep rep_drv rep 0
rrep rep vtt 200
crep rep 0 90f

* output capacitance of txdrv alone in each state, with supply and bias of its own
vddc vddc 0 {vdd}
ibiasc vddc irefc 100u
xbiasc irefc vbnc vbpc vddc 0 bias
xcone 0 vddc 0 vddc cone vbnc vbpc vddc 0 txdrv
xczero vddc 0 vddc 0 czero vbnc vbpc vddc 0 txdrv
xcidle 0 vddc vddc 0 cidle vbnc vbpc vddc 0 txdrv
vcone cone 0 dc {vdd/2} ac 1
vczero czero 0 dc {vdd/2} ac 1
vcidle cidle 0 dc {vdd/2} ac 1

.tran 10p 129.5n 0 10p
.ac lin 1 500meg 500meg

.control
run
setplot tran1
meas tran pad_idle avg i(vpad) from=9.000n to=16.000n
meas tran rep_idle avg i(vrep) from=9.000n to=16.000n
meas tran pad_one avg i(vpad) from=31.000n to=31.700n
meas tran rep_one avg i(vrep) from=31.000n to=31.700n
meas tran pad_zero avg i(vpad) from=43.000n to=43.700n
meas tran rep_zero avg i(vrep) from=43.000n to=43.700n
meas tran pad_mean avg i(vpad) from=46.000n to=62.000n
meas tran rep_mean avg i(vrep) from=46.000n to=62.000n
meas tran one_width trig i(vpad) val=0 rise=1 td=52.000n targ i(vpad) val=0 fall=1 td=52.000n
meas tran vsupply avg v(vdd) from=64.500n to=128.500n
meas tran supply avg i(vdd) from=64.500n to=128.500n
let txdrv_idle = pad_idle*1e6
let txdrv_mean = pad_mean*1e6
let txdrv_one = pad_one*1e3
let txdrv_zero = pad_zero*1e3
let echo_idle = rep_idle*1e6
let echo_mean = rep_mean*1e6
let echo_w47 = (abs(rep_one)+abs(rep_zero))/2*1e6
let tx_power = -supply*vsupply*1e3
let width = one_width*1e12
echo "txdrv_idle_ua = $&txdrv_idle"
echo "txdrv_mean_ua = $&txdrv_mean"
echo "txdrv_one_ma = $&txdrv_one"
echo "txdrv_zero_ma = $&txdrv_zero"
echo "echo_dac_idle_ua = $&echo_idle"
echo "echo_dac_mean_ua = $&echo_mean"
echo "echo_dac_w47_ua = $&echo_w47"
echo "tx_power_mw = $&tx_power"
echo "txdrv_one_width_ps = $&width"

* delay from the ck270 rise to the pad current crossing, mean of a fall at 32 ns and a
* rise at 44 ns, and the echo_dac crossing against it
let vmid = vsupply/2
let pad_mid = (pad_one + pad_zero)/2
let rep_mid = (rep_one + rep_zero)/2
meas tran ck_first when v(ck270)=$&vmid rise=1 td=31.5n > /dev/null
meas tran pad_fall when i(vpad)=$&pad_mid fall=1 td=31.5n > /dev/null
meas tran rep_rise when i(vrep)=$&rep_mid rise=1 td=31.5n > /dev/null
meas tran ck_second when v(ck270)=$&vmid rise=1 td=43.5n > /dev/null
meas tran pad_rise when i(vpad)=$&pad_mid rise=1 td=43.5n > /dev/null
meas tran rep_fall when i(vrep)=$&rep_mid fall=1 td=43.5n > /dev/null
let delay = ((pad_fall - ck_first) + (pad_rise - ck_second))/2*1e12
let skew = ((rep_rise - pad_fall) + (rep_fall - pad_rise))/2*1e12
echo "tx_delay_ps = $&delay"
echo "echo_dac_skew_ps = $&skew"
setplot ac1
let cone = -imag(i(vcone))/(2*pi*500e6)*1e15
let czero = -imag(i(vczero))/(2*pi*500e6)*1e15
let cidle = -imag(i(vcidle))/(2*pi*500e6)*1e15
let cmax = cone
if czero > cmax
  let cmax = czero
end
if cidle > cmax
  let cmax = cidle
end
echo "txdrv_cpad_ff = $&cmax"
.endc
.end
