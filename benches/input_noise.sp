weyr-logamp input noise of the whole chain and the share of the bias resistors
.include ../ip/stage.spice
.include ../ip/rssi.spice

vdd vdd 0 {vdd}
ibias vdd ibias 10u
vsource sourcep sourcen dc 0 ac 1
vreference sourcen 0 0
rsourcep sourcep inp 500
rsourcen sourcen inn 500
xdut vdd 0 inp inn ibias out rssi
cload out 0 10p

.control
ac lin 1 10.7meg 10.7meg
let gain = mag(v(xdut.t5p)-v(xdut.t5n))
set carrier = "$&gain"

* per-device vectors need a summary interval
noise v(xdut.t5p,xdut.t5n) vsource lin 5000 10k 500.01meg 1
setplot noise1
let span = 500.01e6-10e3
let total = sqrt(mean(onoise_spectrum^2)*span)/$carrier
let resistors = onoise_r.xdut.xbiasp.x0.rbody^2 + onoise_r.xdut.xbiasp.x0.rhead^2 + onoise_r.xdut.xbiasn.x0.rbody^2 + onoise_r.xdut.xbiasn.x0.rhead^2
let share = sqrt(mean(resistors)*span)/$carrier
let input_noise_uv = total*1e6
let rb_share_uv = share*1e6
echo "input_noise_uv = $&input_noise_uv"
echo "rb_share_uv = $&rb_share_uv"

* output density at t5 on a coarse log grid, ten points a decade from 100 khz
* the analysis grid is linear, so the lowest points repeat and are printed once
let spacing = frequency[1]-frequency[0]
let last = -1
let k = 0
while k < 37
  let index = floor((1e5*10^(k/10)-frequency[0])/spacing+0.5)
  if index > last
    let fk = frequency[index]
    let density = onoise_spectrum[index]
    echo "point spectrum $&fk $&density"
    let last = index
  end
  let k = k + 1
end
.endc
.end
