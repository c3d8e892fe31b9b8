slope reference: v_ref, the detector unit current and the loop's margin

vdd vdd 0 {vdd}

ibias vdd ibias 10u
xbias vdd 0 ibias nbl nbd nbx vcm bias

* twelve tail units, one for each rectifier tail, with their drains where the tails sit
xunit1 drain nbd 0 0 sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ the tails' unit
xunit2 drain nbd 0 0 sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xunit3 drain nbd 0 0 sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xunit4 drain nbd 0 0 sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xunit5 drain nbd 0 0 sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xunit6 drain nbd 0 0 sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xunit7 drain nbd 0 0 sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xunit8 drain nbd 0 0 sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xunit9 drain nbd 0 0 sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xunit10 drain nbd 0 0 sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xunit11 drain nbd 0 0 sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xunit12 drain nbd 0 0 sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
vunit drain 0 0.8

* one resistor unit of r_f at 1 V
vru ru 0 1
xru ru 0 0 sky130_fd_pr__res_high_po_0p69 l=39

* the same loop rebuilt from its halves and broken at the amplifier output
xamp vdd 0 ibias xl oal reference_amp
lbreak oal oab 1e6
cinj oab inj 1
vinj inj 0 dc 0 ac 1
xout vdd 0 ibias oab xl nrefl reference_out

.control
op
let vref_v = v(xbias.xreference.x)
let vdiode_v = v(xbias.xreference.xamp.vr)
let unit_ua = -i(vunit)*1e6/12
let ru_kohm = -1e-3/i(vru)
let vref_eff_v = unit_ua*1e-6*46.8*ru_kohm*1e3
let iref_ua = 1e6*(@m.xbias.xreference.xout.xpc1.msky130_fd_pr__pfet_01v8[id]+@m.xbias.xreference.xout.xpc2.msky130_fd_pr__pfet_01v8[id]+@m.xbias.xreference.xout.xpc3.msky130_fd_pr__pfet_01v8[id]+@m.xbias.xreference.xout.xpc4.msky130_fd_pr__pfet_01v8[id])/2
let gate_v = v(xbias.xreference.xout.gp)
let amp_v = v(xbias.xreference.oa)
let pass_margin_v = v(vdd)-v(xbias.xreference.x)
echo "vref_v = $&vref_v"
echo "vdiode_v = $&vdiode_v"
echo "unit_ua = $&unit_ua"
echo "ru_kohm = $&ru_kohm"
echo "vref_eff_v = $&vref_eff_v"
echo "iref_ua = $&iref_ua"
echo "gate_v = $&gate_v"
echo "amp_v = $&amp_v"
echo "pass_margin_v = $&pass_margin_v"

ac dec 20 1k 1g
let loop_gain = -v(oal)/v(oab)
let loop_db = db(loop_gain)
let loop_phase = 180*cph(loop_gain)/pi
meas ac ugf_hz when loop_db=0
meas ac phase_ugf find loop_phase when loop_db=0
meas ac dc_gain_db find loop_db at=1k
let pm_deg = 180+phase_ugf
echo "pm_deg = $&pm_deg"

.endc
.end
