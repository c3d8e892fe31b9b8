weyr-logamp supply rejection to the first tap
.include ../ip/stage.spice
.include ../ip/rssi.spice

vdd vdd 0 dc {vdd} ac 1
ibias vdd ibias 10u
vsource sourcep sourcen dc 0 ac 0
vreference sourcen 0 0
rsourcep sourcep inp 500
rsourcen sourcen inn 500
xdut vdd 0 inp inn ibias out rssi
cload out 0 10p

.control
save v(xdut.t1p) v(xdut.t1n) v(xdut.t0p) v(xdut.t0n)

* cell 1's gain at the carrier, from the source
alter @vdd[acmag] = 0
alter @vsource[acmag] = 1
ac lin 1 10.7meg 10.7meg
let cell_gain = mag(v(xdut.t1p)-v(xdut.t1n))/mag(v(xdut.t0p)-v(xdut.t0n))
echo "cell1_gain = $&cell_gain"
set cell_gain = "$&cell_gain"
destroy

* vdd to the difference at t1, no signal
alter @vdd[acmag] = 1
alter @vsource[acmag] = 0
ac dec 40 100k 10meg
let referred = mag(v(xdut.t1p)-v(xdut.t1n))/$cell_gain
let worst = vecmax(referred)
let rejection_db = 20*log10(worst)
echo "rejection_db = $&rejection_db"
meas ac at_1meg find referred at=1meg
let at_1meg_db = 20*log10(at_1meg)
echo "rejection_1meg_db = $&at_1meg_db"
.endc
.end
