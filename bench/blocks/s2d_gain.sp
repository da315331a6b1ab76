Converter small-signal gain

* supplies
vdd vdd 0 {vdd}
vss vss 0 0

* trip point: both inputs tied, where the sum node equals the inputs
vtie tie 0 0.9
xtrip tie tie trip_p trip_n vdd vss s2d

* converter under test, inc at its rest point
vinm inm 0 dc 0.9 ac 1
vinc inc 0 dc 0.9
xdut inm inc outp outn vdd vss s2d

.control
* find the trip point
dc vtie 0.5 1.3 0.5m
meas dc vtrip find v(tie) when v(trip_p)=v(tie) > /dev/null
let vtrip_mv = 1000*vtrip
echo "s2d_vtrip_mv = $&vtrip_mv"

* The converter inverts from inm, so the figure is (outn - outp)/(inm - VTRIP) and a swapped
* output reads negative.
alter vinm dc = $&vtrip
alter vinc dc = $&vtrip
ac lin 1 1meg 1meg
let gain = -real(v(outp) - v(outn))
echo "s2d_gain = $&gain"
.endc
.end
