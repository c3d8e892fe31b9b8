first stage small-signal response with servo bias and chain loading
vdd vdd 0 {vdd}
ib vdd ibias 10u
xbias vdd 0 ibias nbl nbd nbx vcm bias

* stage under test, its supply through a probe (cell tail and its rectifier's big side)
vprobe vdd vddc 0
vp inp vcm dc 0 ac 0.5
vn inn vcm dc 0 ac -0.5
xdut vddc 0 inp inn outp outn isum nbl nbd stage

* next stages, and the rectifier current held at the lowest level the fold gives
xnext vdd 0 outp outn nextp nextn isum nbl nbd stage
xafter vdd 0 nextp nextn afterp aftern isum nbl nbd stage
vsum isum 0 {vdd-0.47}

.control
save v(outp) v(outn) vprobe#branch
op
let it = i(vprobe)*1e6
echo "stage_supply_ua = $&it"
let cm = (v(outp)+v(outn))/2
echo "out_cm_v = $&cm"
ac dec 40 1k 1g
let g = mag(v(outp)-v(outn))
let gdb = db(v(outp)-v(outn))
let g0 = g[0]
let gdb0 = gdb[0]
echo "gain_dc = $&g0"
meas ac gain_db_10m7 find gdb at=10.7meg
let gcut = gdb0 - 3
meas ac fcut when gdb=gcut
let fp = fcut/1e6
echo "fp_mhz = $&fp"
.endc
.end
