weyr-logamp noise bandwidth of the chain to its last tap
.include ../ip/stage.spice
.include ../ip/rssi.spice

vdd vdd 0 {vdd}
ibias vdd ibias 10u
vsourcep sourcep 0 dc 0 ac 0.5
vsourcen sourcen 0 dc 0 ac -0.5
rsourcep sourcep inp 500
rsourcen sourcen inn 500
xdut vdd 0 inp inn ibias out rssi
cload out 0 10p

* 100 khz grid, so the mean of the grid times its span is the integral
.ac lin 5000 10k 500.01meg

.control
run
let gain = mag(v(xdut.t5p)-v(xdut.t5n))
let power = gain*gain
meas ac carrier find gain at=10.7meg
let nbw_mhz = mean(power)*(500.01e6-10e3)/(carrier*carrier)/1e6
echo "nbw_mhz = $&nbw_mhz"
let gain_db = 20*log10(carrier)
echo "gain_10m7_db = $&gain_db"
.endc
.end
