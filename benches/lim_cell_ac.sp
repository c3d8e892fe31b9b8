lim_cell small-signal response with servo bias and chain loading
vdd vdd 0 {vdd}
ib vdd ibias 10u
xbias vdd 0 ibias nbl nbd nbx vcm bias

* cell under test, its supply through a probe for the tail current
vprobe vdd vddc 0
vp inp vcm dc 0 ac 0.5
vn inn vcm dc 0 ac -0.5
xdut vddc 0 inp inn outp outn nbl lim_cell

* next cell, rectifier input and wire
xnext vdd 0 outp outn nextp nextn nbl lim_cell
xafter vdd 0 nextp nextn afterp aftern nbl lim_cell
cfwrp outp 0 20f
cfwrn outn 0 20f
cwirep outp 0 20f
cwiren outn 0 20f
cfwrp2 nextp 0 20f
cfwrn2 nextn 0 20f
cwirep2 nextp 0 20f
cwiren2 nextn 0 20f

.control
save v(outp) v(outn) vprobe#branch
op
let it = i(vprobe)*1e6
echo "itail_ua = $&it"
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
