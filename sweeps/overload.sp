weyr-logamp weak signals after a lasting 1 v rms overload
.include ../ip/stage.spice
.include ../ip/rssi.spice

.param before=1
.param after=1m
.param swingbefore={before*sqrt(2)/2}
.param swingafter={after*sqrt(2)/2}

vdd vdd 0 {vdd}
ibias vdd ibias 10u
* 1 v rms for 20 us, then the weak level from 20.01 us
venvelope envelope 0 pwl(0 {swingbefore} 20u {swingbefore} 20.01u {swingafter})
bsourcep sourcep 0 v=v(envelope)*sin(6.7230083e7*time)
bsourcen sourcen 0 v=-v(envelope)*sin(6.7230083e7*time)
rsourcep sourcep inp 500
rsourcen sourcen inn 500
xdut vdd 0 inp inn ibias out rssi
cload out 0 10p

.tran 1n 30u
.save v(out) v(xdut.xloop.vint)

.control
* each weak level alone, read as the law bench reads it
foreach case 4 5 6
  if $case = 4
    alterparam before = 100u
    alterparam after = 100u
  end
  if $case = 5
    alterparam before = 1m
    alterparam after = 1m
  end
  if $case = 6
    alterparam before = 10m
    alterparam after = 10m
  end
  reset
  tran 1n 3u
  meas tran reading avg v(out) from=2.252336u to=3u
  echo "point law $case $&reading"
  destroy
end

* overload, then each weak level
foreach case 1 2 3
  alterparam before = 1
  if $case = 1
    alterparam after = 100u
  end
  if $case = 2
    alterparam after = 1m
  end
  if $case = 3
    alterparam after = 10m
  end
  reset
  run
  meas tran overloaded avg v(out) from=19.252336u to=20u
  meas tran settled avg v(out) from=29.252336u to=30u
  meas tran held max v(xdut.xloop.vint) from=19u to=20u
  echo "point overloaded $case $&overloaded"
  echo "point final $case $&settled"
  echo "point integrator $case $&held"
  echo "point case $case 20.01e-6"
  set table = case{$case}.dat
  wrdata $table v(out)
  destroy
end
echo "point partner 1 4"
echo "point partner 2 5"
echo "point partner 3 6"
.endc
.end
