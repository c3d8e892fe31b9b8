weyr-logamp law from 100 uv to 100 mv rms, stepped up in one transient
.include ../ip/stage.spice
.include ../ip/rssi.spice

* each level is held until its reading settles, and the envelope steps within 2 ns of a zero
* crossing of the carrier, so the source never jumps. first and hold count carrier periods and
* are set from the control section
.param first=20
.param hold=13
.param edge=2n
.func ends(k) {(first + (k-1)*hold)/10.7meg}
.func swing(level) {level*sqrt(2)/2}

vdd vdd 0 {vdd}
ibias vdd ibias 10u
venvelope envelope 0 pwl(0 {swing(0.0001)}
+ {ends(1)} {swing(0.0001)} {ends(1)+edge} {swing(0.000125893)}
+ {ends(2)} {swing(0.000125893)} {ends(2)+edge} {swing(0.000158489)}
+ {ends(3)} {swing(0.000158489)} {ends(3)+edge} {swing(0.000199526)}
+ {ends(4)} {swing(0.000199526)} {ends(4)+edge} {swing(0.000251189)}
+ {ends(5)} {swing(0.000251189)} {ends(5)+edge} {swing(0.0003)}
+ {ends(6)} {swing(0.0003)} {ends(6)+edge} {swing(0.000316228)}
+ {ends(7)} {swing(0.000316228)} {ends(7)+edge} {swing(0.000398107)}
+ {ends(8)} {swing(0.000398107)} {ends(8)+edge} {swing(0.000501187)}
+ {ends(9)} {swing(0.000501187)} {ends(9)+edge} {swing(0.000630957)}
+ {ends(10)} {swing(0.000630957)} {ends(10)+edge} {swing(0.000794328)}
+ {ends(11)} {swing(0.000794328)} {ends(11)+edge} {swing(0.001)}
+ {ends(12)} {swing(0.001)} {ends(12)+edge} {swing(0.00125893)}
+ {ends(13)} {swing(0.00125893)} {ends(13)+edge} {swing(0.00158489)}
+ {ends(14)} {swing(0.00158489)} {ends(14)+edge} {swing(0.00199526)}
+ {ends(15)} {swing(0.00199526)} {ends(15)+edge} {swing(0.00251189)}
+ {ends(16)} {swing(0.00251189)} {ends(16)+edge} {swing(0.00316228)}
+ {ends(17)} {swing(0.00316228)} {ends(17)+edge} {swing(0.00398107)}
+ {ends(18)} {swing(0.00398107)} {ends(18)+edge} {swing(0.00501187)}
+ {ends(19)} {swing(0.00501187)} {ends(19)+edge} {swing(0.00630957)}
+ {ends(20)} {swing(0.00630957)} {ends(20)+edge} {swing(0.00794328)}
+ {ends(21)} {swing(0.00794328)} {ends(21)+edge} {swing(0.01)}
+ {ends(22)} {swing(0.01)} {ends(22)+edge} {swing(0.0125893)}
+ {ends(23)} {swing(0.0125893)} {ends(23)+edge} {swing(0.0158489)}
+ {ends(24)} {swing(0.0158489)} {ends(24)+edge} {swing(0.0199526)}
+ {ends(25)} {swing(0.0199526)} {ends(25)+edge} {swing(0.0251189)}
+ {ends(26)} {swing(0.0251189)} {ends(26)+edge} {swing(0.03)}
+ {ends(27)} {swing(0.03)} {ends(27)+edge} {swing(0.0316228)}
+ {ends(28)} {swing(0.0316228)} {ends(28)+edge} {swing(0.0398107)}
+ {ends(29)} {swing(0.0398107)} {ends(29)+edge} {swing(0.0501187)}
+ {ends(30)} {swing(0.0501187)} {ends(30)+edge} {swing(0.0630957)}
+ {ends(31)} {swing(0.0630957)} {ends(31)+edge} {swing(0.0794328)}
+ {ends(32)} {swing(0.0794328)} {ends(32)+edge} {swing(0.1)})
bsourcep sourcep 0 v=v(envelope)*sin(2*pi*10.7meg*time)
bsourcen sourcen 0 v=-v(envelope)*sin(2*pi*10.7meg*time)
rsourcep sourcep inp 500
rsourcen sourcen inn 500
xdut vdd 0 inp inn ibias out rssi
cload out 0 10p

.save v(out)

.control
* holds in carrier periods, the first from rest and the others after a step of 2 db or less.
* they keep every level within 0.02 db of the law read from rest at
* ff_hot_lv_res_high, where the filter settles slowest (doc/design_notes.rst)
let first = 20
let hold = 13
let window = 1
alterparam first = $&first
alterparam hold = $&hold
reset
let stop = (first + 32*hold)/10.7e6
tran 1n $&stop

* 2 db grid plus the ends of the narrow range, in the order stepped, each read over the last
* carrier period of its hold, two whole periods of out's ripple
let index = 0
foreach lvl 0.0001 0.000125893 0.000158489 0.000199526 0.000251189 0.0003 0.000316228 0.000398107 0.000501187 0.000630957 0.000794328 0.001 0.00125893 0.00158489 0.00199526 0.00251189 0.00316228 0.00398107 0.00501187 0.00630957 0.00794328 0.01 0.0125893 0.0158489 0.0199526 0.0251189 0.03 0.0316228 0.0398107 0.0501187 0.0630957 0.0794328 0.1
  let ends = (first + index*hold)/10.7e6
  let starts = ends - window/10.7e6
  meas tran reading avg v(out) from=$&starts to=$&ends
  echo "point law $lvl $&reading"
  let index = index + 1
end
.endc
.end
