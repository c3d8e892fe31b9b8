weyr-logamp supply power with no signal and at 100 mv rms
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

.tran 1n 2u
.save v(vdd) i(vdd)

.control
* every printed power_mw is judged, so the worst of the two counts
foreach lvl 0 1e-1
  alterparam level = $lvl
  reset
  run
  let milliwatts = -v(vdd)*i(vdd)*1e3
  meas tran power_mw avg milliwatts from=1.252336u to=2u
  echo "point power $lvl $&power_mw"
  destroy
end
.endc
.end
