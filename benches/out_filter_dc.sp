out_filter dc: six fwr idle and saturated, with v_ref nominal, 8 % high and 8 % low

vdd vdd 0 {vdd}
vss vss 0 0

ibias vdd ibias 10u
xbias vdd vss ibias nbl nbd nbx vcmb bias

* detector bias copied from nbd and scaled by vref_scale, so that one deck also covers v_ref 8 % high and low
.param vref_scale=1
xcopy copy nbd vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ the tails' unit
vcopy copy vss 0.8
fscale nbs vss vcopy {vref_scale}
xscaled nbs nbs vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58

* detectors at the cells' output common mode, vdiff set by one source
.param cm={vdd-0.23}
vcm cm vss {cm}
vd inp cm 0
einv inn cm inp cm -1
x0 vdd vss inp inn isum nbs fwr
x1 vdd vss inp inn isum nbs fwr
x2 vdd vss inp inn isum nbs fwr
x3 vdd vss inp inn isum nbs fwr
x4 vdd vss inp inn isum nbs fwr
x5 vdd vss inp inn isum nbs fwr
* summing wire
cwire isum vss 100f

xdut vdd vss isum out nbx out_filter
cload out vss 10p

.control
op
let out_idle_v = v(out)
let isum_idle_v = v(isum)
let vf_idle_v = v(xdut.vf)
echo "out_idle_v = $&out_idle_v"
set out_idle = "$&out_idle_v"
echo "isum_idle_v = $&isum_idle_v"
echo "vf_idle_v = $&vf_idle_v"
alter vd dc = 0.165
op
let out_full_v = v(out)
let step_mv = (out_full_v - $out_idle)/6*1e3
let vf_full_v = v(xdut.vf)
echo "out_full_v = $&out_full_v"
echo "step_mv = $&step_mv"
echo "vf_full_v = $&vf_full_v"

* top of the output with v_ref 8 % high
alterparam vref_scale = 1.08
reset
alter vd dc = 0.165
op
let out_high_v = v(out)
let top_margin_v = v(vdd)-out_high_v
let fold_headroom_v = abs(@m.xdut.xmp2.msky130_fd_pr__pfet_01v8[vds])-abs(@m.xdut.xmp2.msky130_fd_pr__pfet_01v8[vdsat])
let h2 = abs(@m.xdut.xmps.msky130_fd_pr__pfet_01v8[vds])-abs(@m.xdut.xmps.msky130_fd_pr__pfet_01v8[vdsat])
if h2 < fold_headroom_v
  let fold_headroom_v = h2
end
echo "out_high_v = $&out_high_v"
echo "top_margin_v = $&top_margin_v"
echo "fold_headroom_v = $&fold_headroom_v"

* bottom of the output and the fold with v_ref 8 % low, idle and saturated
* each op makes a new plot, so the idle figures are printed or kept as strings before the next
alterparam vref_scale = 0.92
reset
op
let out_low_reference_low_v = v(out)
let h1 = abs(@m.xdut.xmp2.msky130_fd_pr__pfet_01v8[vds])-abs(@m.xdut.xmp2.msky130_fd_pr__pfet_01v8[vdsat])
let h2 = abs(@m.xdut.xmps.msky130_fd_pr__pfet_01v8[vds])-abs(@m.xdut.xmps.msky130_fd_pr__pfet_01v8[vdsat])
let idle_headroom = h1
if h2 < idle_headroom
  let idle_headroom = h2
end
echo "out_low_reference_low_v = $&out_low_reference_low_v"
set idle_headroom = "$&idle_headroom"
alter vd dc = 0.165
op
let h1 = abs(@m.xdut.xmp2.msky130_fd_pr__pfet_01v8[vds])-abs(@m.xdut.xmp2.msky130_fd_pr__pfet_01v8[vdsat])
let h2 = abs(@m.xdut.xmps.msky130_fd_pr__pfet_01v8[vds])-abs(@m.xdut.xmps.msky130_fd_pr__pfet_01v8[vdsat])
let fold_headroom_reference_low_v = $idle_headroom
if h1 < fold_headroom_reference_low_v
  let fold_headroom_reference_low_v = h1
end
if h2 < fold_headroom_reference_low_v
  let fold_headroom_reference_low_v = h2
end
echo "fold_headroom_reference_low_v = $&fold_headroom_reference_low_v"
.endc
.end
