weyr-logamp no-signal reading with the source terminated, then each decade stepped up
.include ../ip/stage.spice
.include ../ip/rssi.spice

* each level is held until its reading settles, and the envelope steps within 2 ns of a zero
* crossing of the carrier, so the source never jumps. hold counts carrier periods and is set
* from the control section
.param hold=20
.param edge=2n
.func ends(k) {k*hold/10.7meg}
.func swing(level) {level*sqrt(2)/2}

vdd vdd 0 {vdd}
ibias vdd ibias 10u
venvelope envelope 0 pwl(0 {swing(1e-4)}
+ {ends(1)} {swing(1e-4)} {ends(1)+edge} {swing(1e-3)}
+ {ends(2)} {swing(1e-3)} {ends(2)+edge} {swing(1e-2)}
+ {ends(3)} {swing(1e-2)} {ends(3)+edge} {swing(1e-1)})
bsourcep sourcep 0 v=v(envelope)*sin(2*pi*10.7meg*time)
bsourcen sourcen 0 v=-v(envelope)*sin(2*pi*10.7meg*time)
rsourcep sourcep inp 500
rsourcen sourcen inn 500
xdut vdd 0 inp inn ibias out rssi
cload out 0 10p

.save v(out)

.control
* hold in carrier periods, as long as the law bench's first, from rest
let hold = 20
let window = 1
alterparam hold = $&hold
reset
let stop = 4*hold/10.7e6
tran 1n $&stop

* no signal: the transient starts from the operating point, where the source is at zero
let rest = v(out)[0]
echo "point floor 0 $&rest"

* each level read over the last carrier period of its hold
let index = 1
foreach lvl 1e-4 1e-3 1e-2 1e-1
  let ends = index*hold/10.7e6
  let starts = ends - window/10.7e6
  meas tran reading avg v(out) from=$&starts to=$&ends
  echo "point floor $lvl $&reading"
  let index = index + 1
end
.endc
.end
