weyr-logamp no-signal reading with the source terminated
.include ../ip/stage.spice
.include ../ip/rssi.spice

.param level=0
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
foreach lvl 0 1e-4 1e-3 1e-2 1e-1
  alterparam level = $lvl
  reset
  run
  meas tran reading avg v(out) from=2.252336u to=3u
  echo "point floor $lvl $&reading"
  destroy
end
.endc
.end
