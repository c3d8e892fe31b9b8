weyr-logamp output ripple at 100 mv rms
.include ../ip/stage.spice
.include ../ip/rssi.spice

.param level=100m
.param swing={level*sqrt(2)/2}

vdd vdd 0 {vdd}
ibias vdd ibias 10u
vsourcep sourcep 0 dc 0 sin(0 {swing} 10.7meg)
vsourcen sourcen 0 dc 0 sin(0 {-swing} 10.7meg)
rsourcep sourcep inp 500
rsourcen sourcen inn 500
xdut vdd 0 inp inn ibias out rssi
cload out 0 10p

.tran 0.25n 2.25u
.save v(out)

.control
run
meas tran reading avg v(out) from=1.504673u to=2.25u
meas tran highest max v(out) from=1.504673u to=2.25u
meas tran lowest min v(out) from=1.504673u to=2.25u
echo "point mean 0.1 $&reading"
echo "point extreme 1 $&highest"
echo "point extreme -1 $&lowest"
destroy

* local slope from 6 db lower
alterparam level = 50m
reset
run
meas tran below avg v(out) from=1.504673u to=2.25u
echo "point mean 0.05 $&below"
.endc
.end
