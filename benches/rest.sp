weyr-logamp out at rest, source terminated, operating point only
.include ../ip/stage.spice
.include ../ip/rssi.spice

vdd vdd 0 {vdd}
ibias vdd ibias 10u
* the 1 kohm differential source terminated with no signal, 500 ohm a side; the op alone gives the rest level
rsourcep inp 0 500
rsourcen inn 0 500
xdut vdd 0 inp inn ibias out rssi
cload out 0 10p

.control
op
let out_rest_v = v(out)
let vf_rest_v = v(xdut.xfilter.vf)
echo "out_rest_v = $&out_rest_v"
echo "vf_rest_v = $&vf_rest_v"
.endc
.end
