weyr-logamp settling after 40 db steps of input level
.include ../ip/stage.spice
.include ../ip/rssi.spice

.param before=1m
.param after=100m
.param swingbefore={before*sqrt(2)/2}
.param swingafter={after*sqrt(2)/2}

vdd vdd 0 {vdd}
ibias vdd ibias 10u
* envelope steps at 2.5 us with a 10 ns edge
venvelope envelope 0 pwl(0 {swingbefore} 2.5u {swingbefore} 2.51u {swingafter})
bsourcep sourcep 0 v=v(envelope)*sin(6.7230083e7*time)
bsourcen sourcen 0 v=-v(envelope)*sin(6.7230083e7*time)
rsourcep sourcep inp 500
rsourcen sourcen inn 500
xdut vdd 0 inp inn ibias out rssi
cload out 0 10p

.tran 1n 6u
.save v(out)

.control
* case, levels before and after
foreach case 1 2 3 4
  if $case = 1
    alterparam before = 1m
    alterparam after = 100m
  end
  if $case = 2
    alterparam before = 100m
    alterparam after = 1m
  end
  if $case = 3
    alterparam before = 100u
    alterparam after = 10m
  end
  if $case = 4
    alterparam before = 10m
    alterparam after = 100u
  end
  reset
  run
  meas tran settled avg v(out) from=5.252336u to=6u
  echo "point case $case 2.5e-6"
  echo "point final $case $&settled"
  set table = case{$case}.dat
  wrdata $table v(out)

  * out every 20 ns for the datasheet, on a uniform grid after the figures are taken
  linearize v(out)
  let index = 0
  while index < length(time)
    let instant = time[index]
    let level = v(out)[index]
    echo "point wave $case $&instant $&level"
    let index = index + 20
  end
  destroy all
end
echo "point span 1 2"
echo "point span 2 1"
echo "point span 3 4"
echo "point span 4 3"
.endc
.end
