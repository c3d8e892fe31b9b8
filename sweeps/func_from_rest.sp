weyr-logamp reading at each decade, no signal and overload, each level from rest
.include ../ip/stage.spice
.include ../ip/rssi.spice

.param level=100u
.param swing={level*sqrt(2)/2}

vdd vdd 0 {vdd}
ibias vdd ibias 10u
vsourcep sourcep 0 dc 0 sin(0 {swing} 10.7meg)
vsourcen sourcen 0 dc 0 sin(0 {-swing} 10.7meg)
rsourcep sourcep inp 500
rsourcen sourcen inn 500
xdut vdd 0 inp inn ibias out rssi
cload out 0 10p

.tran 1n 2.25u
.save v(out)

.control
* no signal: the rest point is the steady state, so it is read from the operating point
op
let rest = v(out)
echo "point func 0 $&rest"
echo "point outmin 0 $&rest"
echo "point outmax 0 $&rest"
destroy all

foreach lvl 1e-4 1e-3 1e-2 1e-1 1
  alterparam level = $lvl
  reset
  run
  meas tran reading avg v(out) from=1.504673u to=2.25u
  meas tran lowest min v(out) from=1.504673u to=2.25u
  meas tran highest max v(out) from=1.504673u to=2.25u
  echo "point func $lvl $&reading"
  echo "point outmin $lvl $&lowest"
  echo "point outmax $lvl $&highest"
  destroy
end
.endc
.end
