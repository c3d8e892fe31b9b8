weyr-logamp supply rejection to the output
.include ../ip/stage.spice
.include ../ip/rssi.spice

* 1 mv after 0.79 mv gives the slope, then 20 mv pk of 1 mhz rides on vdd from ripple_on.
* the envelope steps within 2 ns of a zero crossing of the carrier
.param edge=2n
.param period={1/10.7meg}
.param ripple_on={33*period}
.func swing(level) {level*sqrt(2)/2}

vdd supply 0 dc {vdd} ac 1
vripple vdd supply dc 0 sin(0 20m 1meg {ripple_on})
ibias vdd ibias 10u
venvelope envelope 0 pwl(0 {swing(0.7943e-3)} {20*period} {swing(0.7943e-3)} {20*period+edge} {swing(1e-3)})
bsourcep sourcep 0 v=v(envelope)*sin(2*pi*10.7meg*time)
bsourcen sourcen 0 v=-v(envelope)*sin(2*pi*10.7meg*time)
rsourcep sourcep inp 500
rsourcen sourcen inn 500
xdut vdd 0 inp inn ibias out rssi
cload out 0 10p

.control
save out

* vdd to out with no signal, 10 hz to 10 mhz
ac dec 20 10 10meg
let rejection = db(v(out))
let worst = vecmax(rejection)
let at_dc = rejection[0]
echo "out_rejection_db = $&worst"
echo "out_rejection_10hz_db = $&at_dc"
wrdata supply_ac.txt rejection
destroy all

* the same at 1 mv in, as 20 mv of 1 mhz ripple seen in the reading
let period = 1/10.7e6
let low_from = 19*period
let low_to = 20*period
let quiet_from = 32*period
let quiet_to = 33*period
let stop = quiet_to + 3.5e-6
tran 1n $&stop
meas tran low_level avg v(out) from=$&low_from to=$&low_to
meas tran quiet avg v(out) from=$&quiet_from to=$&quiet_to
let slope = (quiet - low_level)/2
let window_from = quiet_to + 1.5u
let window_to = quiet_to + 3.5u
meas tran highest max v(out) from=$&window_from to=$&window_to
meas tran lowest min v(out) from=$&window_from to=$&window_to
let deviation = highest - quiet
if quiet - lowest > deviation
  let deviation = quiet - lowest
end
let ripple_error_db = deviation/slope
let rejection_1mv = db((highest - lowest)/2/20m)
let slope_mv_db = slope*1e3
echo "ripple_error_db = $&ripple_error_db"
echo "out_rejection_1mv_1meg_db = $&rejection_1mv"
echo "slope_1mv_mv_db = $&slope_mv_db"
.endc
.end
