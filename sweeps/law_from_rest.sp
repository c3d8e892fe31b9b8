weyr-logamp law from 100 uv to 100 mv rms, each level from rest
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
* 2 db grid plus the ends of the narrow range
foreach lvl 0.0001 0.000125893 0.000158489 0.000199526 0.000251189 0.0003 0.000316228 0.000398107 0.000501187 0.000630957 0.000794328 0.001 0.00125893 0.00158489 0.00199526 0.00251189 0.00316228 0.00398107 0.00501187 0.00630957 0.00794328 0.01 0.0125893 0.0158489 0.0199526 0.0251189 0.03 0.0316228 0.0398107 0.0501187 0.0630957 0.0794328 0.1
  alterparam level = $lvl
  reset
  run
  meas tran reading avg v(out) from=1.504673u to=2.25u
  echo "point law $lvl $&reading"
  destroy
end
.endc
.end
