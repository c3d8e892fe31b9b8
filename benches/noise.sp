weyr-logamp input noise of the first stage at 10.7 mhz
.include ../ip/stage.spice

vdd vdd 0 {vdd}
ibias vdd ibias 10u
xbias vdd 0 ibias nbl nbd nbx vcm bias

* noiseless differential drive at the input common mode
vin inp vcm dc 0 ac 1
vtie inn vcm dc 0
xfirst vdd 0 inp inn t1p t1n isum nbl nbd stage
xnext vdd 0 t1p t1n t2p t2n isum nbl nbd stage
* rectifier current sink held as the fold holds it
vsum isum 0 1.1

.noise v(t1p,t1n) vin lin 3 10.6meg 10.8meg

.control
run
setplot noise1
let en_nv = inoise_spectrum[1]*1e9
echo "en_nv = $&en_nv"
.endc
.end
