weyr-logamp recovery after a lasting strong signal
.include ../ip/stage.spice
.include ../ip/rssi.spice

* after a lasting strong signal the loop balances the OTA's offset through the duty cycle of
* the limited t5, and stores x = (pi/2) a (vos/V_L) at the input, a being the signal's peak.
* with the bound vos/V_L = 0.5 % (OTA and cell-5 load mismatch together) that is 1.11 mV
* after 100 mV rms and 0.111 mV after 10 mV rms, each then stepped 40 dB down
.param level=1m
.param swing={level*sqrt(2)/2}
.param vstart=0
.ic v(xdut.xloop.vint)={vstart}

vdd vdd 0 {vdd}
ibias vdd ibias 10u
vsourcep sourcep 0 dc 0 sin(0 {swing} 10.7meg)
vsourcen sourcen 0 dc 0 sin(0 {-swing} 10.7meg)
rsourcep sourcep inp 500
rsourcen sourcen inn 500
xdut vdd 0 inp inn ibias out rssi
cload out 0 10p

.tran 1n 6u
.save v(out) v(xdut.t1p) v(xdut.t1n) v(xdut.t5p) v(xdut.t5n) v(xdut.xloop.vint)

.control
* rest, and the OTA's own offset as the loop leaves it on t5
op
let rest = v(xdut.xloop.vint)
let t1rest = v(xdut.t1p)-v(xdut.t1n)
let t5rest = abs(v(xdut.t5p)-v(xdut.t5n))
let kick = rest+0.01
set rest = "$&rest"
set t1rest = "$&t1rest"
set t5rest = "$&t5rest"
set kick = "$&kick"

* settled readings 40 dB above each case, and V_L; from rest they settle by 2.25 us as the law did
foreach case 5 6
  if $case = 5
    alterparam level = 100m
  end
  if $case = 6
    alterparam level = 10m
  end
  alterparam vstart = $rest
  reset
  tran 1n 2.25u
  meas tran settled avg v(out) from=1.504673u to=2.25u
  echo "point final $case $&settled"
  if $case = 5
    let t5 = v(xdut.t5p)-v(xdut.t5n)
    meas tran limited max t5 from=1.504673u to=2.25u
    set limited = "$&limited"
  end
  destroy
end

* integrator volts per volt at the input, from a 10 mV kick held at the start
alterparam level = 0
alterparam vstart = $kick
reset
tran 1n 20n
meas tran t1kicked find v(xdut.t1p) at=1n
meas tran t1kickedn find v(xdut.t1n) at=1n
let per_volt = abs(t1kicked-t1kickedn-$t1rest)/0.01/5.2

* stored offset x = (pi/2) a (vos/V_L), vos the larger of this sample's and the bound
let ratio = $t5rest/$limited
if ratio < 0.005
  let ratio = 0.005
end
let stored = 1.5707963*0.1414214*ratio
let offset = stored/per_volt
let above = offset + $rest
let below = -offset + $rest
let above_small = 0.1*offset + $rest
let below_small = -0.1*offset + $rest
set above = "$&above"
set below = "$&below"
set above_small = "$&above_small"
set below_small = "$&below_small"
let stored_mv = stored*1000
echo "stored_input_mv = $&stored_mv"
destroy

* 1 mV after 100 mV and 100 uV after 10 mV, from either end of the stored offset
foreach case 1 2 3 4
  if $case = 1
    alterparam level = 1m
    alterparam vstart = $above
  end
  if $case = 2
    alterparam level = 1m
    alterparam vstart = $below
  end
  if $case = 3
    alterparam level = 100u
    alterparam vstart = $above_small
  end
  if $case = 4
    alterparam level = 100u
    alterparam vstart = $below_small
  end
  reset
  run
  meas tran settled avg v(out) from=5.252336u to=6u
  echo "point final $case $&settled"
  echo "point case $case 0"
  set table = case{$case}.dat
  wrdata $table v(out)
  destroy
end
echo "point span 1 5"
echo "point span 2 5"
echo "point span 3 6"
echo "point span 4 6"
.endc
.end
