weyr-logamp input noise of the drawn first stage at 10.7 mhz
.include ../ip/bias.spice

* the bias block in the bench sets the tails as the servo sets them in the chain
vdd vdd 0 {vdd}
ibias vdd ibias 10u
xbias vdd 0 ibias nbl nbd nbx vcm bias

* noiseless differential drive, the drawn stage loaded by a second one
vin inp vcm dc 0 ac 1
vtie inn vcm dc 0
xfirst vdd 0 inp inn t1p t1n isum nbl nbd stage
xnext vdd 0 t1p t1n t2p t2n isum nbl nbd stage

* rectifier current held at the lowest level the fold gives
vsum isum 0 {vdd-0.47}

.noise v(t1p,t1n) vin lin 3 10.6meg 10.8meg

.control
run
setplot noise1
let en_nv = inoise_spectrum[1]*1e9
echo "en_nv = $&en_nv"
.endc
.end
