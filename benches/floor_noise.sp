weyr-logamp no-signal reading with the chain's own noise injected at the input
.include ../ip/stage.spice
.include ../ip/rssi.spice

.param level=0
.param swing={level*sqrt(2)/2}
.param sigma=0

vdd vdd 0 {vdd}
ibias vdd ibias 10u
vsourcep sourcep 0 dc 0 sin(0 {swing} 10.7meg) ac 0.5
vsourcen sourcen 0 dc 0 sin(0 {-swing} 10.7meg) ac -0.5

* devices are silent in a transient, so their noise enters as one seeded gaussian source in
* series with the source, half a side. Each sample is held 4 ns, so the source's density falls as
* sinc^2 (5 % at 30 mhz), and that shape is taken into the source's gain below
vnoisep noisep sourcep dc 0 trrandom(2 4n 0 {sigma/2} 0)
enoisen noisen sourcen noisep sourcep -1
rsourcep noisep inp 500
rsourcen noisen inn 500
xdut vdd 0 inp inn ibias out rssi
cload out 0 10p

.control
* chain noise at t5, and the injected source's own gain to t5 on the same grid
noise v(xdut.t5p,xdut.t5n) vsourcep lin 5000 10k 500.01meg 1
setplot noise1
let span = 500.01e6-10e3
let tap_noise = mean(onoise_spectrum^2)*span
set tap_noise = "$&tap_noise"
ac lin 5000 10k 500.01meg
let gain = mag(v(xdut.t5p)-v(xdut.t5n))
let shape = sin(pi*frequency*4e-9)/(pi*frequency*4e-9)
let gain_area = mean((gain*shape)^2)*(500.01e6-10e3)
let density = $tap_noise/gain_area
let deviation = sqrt(density/(2*4e-9))
let tap_noise_uv = sqrt($tap_noise)*1e6
let input_density_nv = sqrt(density)*1e9
echo "tap_noise_uv = $&tap_noise_uv"
echo "input_density_nv = $&input_density_nv"
set deviation = "$&deviation"
destroy all

* noiseless decades for the line
foreach lvl 1e-4 1e-3 1e-2 1e-1
  alterparam level = $lvl
  alterparam sigma = 0
  reset
  tran 1n 2.25u
  meas tran reading avg v(out) from=1.504673u to=2.25u
  echo "point floor $lvl $&reading"
  destroy
end

* no signal, noise on, 20 us averaged
alterparam level = 0
alterparam sigma = $deviation
reset
save v(out) v(noisep) v(sourcep)
tran 1n 23u
let injected = v(noisep)-v(sourcep)
meas tran injected_rms rms injected from=3u to=23u
let injected_uv = 2*injected_rms*1e6
let expected_uv = $deviation*1e6
echo "injected_uv = $&injected_uv"
echo "expected_uv = $&expected_uv"
meas tran reading avg v(out) from=3u to=23u
echo "point floor 0 $&reading"
.endc
.end
