Slicer offset after trim
.param cm=1.3
.param vin=0
.param vos=0
.param rsrc=100
.param code=0
.func bit(c,k) {floor((c-64*floor(c/64))/pow(2,k)) - 2*floor((c-64*floor(c/64))/pow(2,k+1))}

* supply and bias vbn with one contract unit
Vdd vdd 0 {vdd}
Ibias vdd vbn 100u
Xbias vbn vbn 0 0 sky130_fd_pr__nfet_01v8 W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725

* clock through a driver resistance at the half-rate strobe frequency
Vclk clkr 0 pulse(0 {vdd} 0.5n 50p 50p 950p 2n)
Rclk clkr clk 200

* drive the inputs like the followers; vos adds an offset to check the search
Vinp dp 0 {cm + (vin + vos)/2}
Vinn dn 0 {cm - (vin + vos)/2}
Rp dp inp {rsrc}
Rn dn inn {rsrc}

* apply the trim code
Vos5 os5 0 {vdd*bit(code,5)}
Vos4 os4 0 {vdd*bit(code,4)}
Vos3 os3 0 {vdd*bit(code,3)}
Vos2 os2 0 {vdd*bit(code,2)}
Vos1 os1 0 {vdd*bit(code,1)}
Vos0 os0 0 {vdd*bit(code,0)}

* load q like the demux input and its wire
Xslicer inp inn clk os5 os4 os3 os2 os1 os0 q qb vbn vdd 0 slicer
Cq q 0 6f

.control
set noaskquit

* Keep the search state in the const plot, because every run opens a new plot.
setplot const
let unsigned = 0
let trial = 0
let weight = 32
let ones = 0
let k = 0
let lo = -0.04
let hi = 0.04
let it = 0

* search code + 32 from the top bit, a majority of 16 decisions a step at zero input
* Drop the first decision of a step. The operating point leaves the output latch metastable and the tail node high, so that decision has an offset of its own.
while weight >= 1
  let const.trial = unsigned + weight
  let signed = trial - 32
  alterparam code = $&signed
  reset
  tran 5p 33.5n 0 10p
  let const.ones = 0
  let const.k = 1
  while k < 17
    let tk = 1.4e-9 + k*2e-9
    meas tran qk find v(q) at=$&tk > /dev/null
    if qk > v(vdd)[0]/2
      let const.ones = ones + 1
    end
    let const.k = k + 1
  end

  * a tie of 8 ones counts as zero and keeps the trial bit
  if ones < 9
    let const.unsigned = trial
  end
  destroy all
  let const.weight = weight/2
end
let const.signed = unsigned - 32
alterparam code = $&signed
reset

* find the input that balances the trimmed slicer by bisection
while it < 10
  let mid = (lo + hi)/2
  alterparam vin = $&mid
  reset
  tran 5p 1.5n 0 10p
  meas tran qk find v(q) at=1.4n > /dev/null
  if qk > v(vdd)[0]/2
    let const.hi = mid
  else
    let const.lo = mid
  end
  destroy all
  let const.it = it + 1
end
let residual = abs(lo + hi)/2*1e3
echo "trim_code = $&signed"
echo "residual_mv = $&residual"
.endc
.end
