weyr-logamp reading at each decade, no signal and overload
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

.tran 1n 3u
.save v(out)

.control
foreach lvl 0 1e-4 1e-3 1e-2 1e-1 1
  alterparam level = $lvl
  reset
  run
  meas tran reading avg v(out) from=2.252336u to=3u
  meas tran lowest min v(out) from=1.5u to=3u
  meas tran highest max v(out) from=1.5u to=3u
  echo "point func $lvl $&reading"
  echo "point outmin $lvl $&lowest"
  echo "point outmax $lvl $&highest"
  destroy
end
.endc
.end
