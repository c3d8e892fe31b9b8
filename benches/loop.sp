weyr-logamp offset loop gain and the chain's high-pass corner
.include ../ip/stage.spice
.include ../ip/rssi.spice

vdd vdd 0 {vdd}

* loop broken at the integrator output
ibias vdd ibias 10u
xbias vdd 0 ibias nbl nbd nbx vcm bias
rsourcep inp 0 500
rsourcen inn 0 500
xcouplep inp t0p sky130_fd_pr__cap_mim_m3_1 w=72 l=72
xcouplen inn t0n sky130_fd_pr__cap_mim_m3_1 w=72 l=72
xbiasp t0p vcm 0 sky130_fd_pr__res_high_po_0p35 l=3000
xbiasn t0n vcm 0 sky130_fd_pr__res_high_po_0p35 l=3000
xstage1 vdd 0 t0p t0n t1p t1n isum nbl nbd stage
xstage2 vdd 0 t1p t1n t2p t2n isum nbl nbd stage
xstage3 vdd 0 t2p t2n t3p t3n isum nbl nbd stage
xstage4 vdd 0 t3p t3n t4p t4n isum nbl nbd stage
xstage5 vdd 0 t4p t4n t5p t5n isum nbl nbd stage
vsum isum 0 1.1
xota vdd 0 t5p t5n integrator nbx offset_ota
lbreak integrator correction 1e9
cinject inject correction 1
vinject inject 0 dc 0 ac 1
xcorrection vdd 0 correction t1p t1n nbx offset_corr

* whole chain, loop closed, for the high-pass corner
ibiasclosed vdd ibiasclosed 10u
vclosedp closedp 0 dc 0 ac 0.5
vclosedn closedn 0 dc 0 ac -0.5
rclosedp closedp closedinp 500
rclosedn closedn closedinn 500
xdut vdd 0 closedinp closedinn ibiasclosed out rssi
cload out 0 10p

.ac dec 50 1k 1g

.control
run
let returned = -v(integrator)/v(correction)
let magnitude = mag(returned)
let phase_deg = 180/pi*cph(returned)
meas ac crossing when magnitude=1 fall=1
meas ac phase_at_crossing find phase_deg when magnitude=1 fall=1
let pm = 180 + phase_at_crossing
let wrapped = pm - 360*floor((pm + 180)/360)
echo "pm_deg = $&wrapped"
let crossing_mhz = crossing/1e6
echo "loop_crossing_mhz = $&crossing_mhz"

let chain = mag(v(xdut.t5p)-v(xdut.t5n))
meas ac peak max chain
let corner = peak/sqrt(2)
meas ac highpass when chain=corner rise=1
let fhp_mhz = highpass/1e6
echo "fhp_mhz = $&fhp_mhz"
.endc
.end
