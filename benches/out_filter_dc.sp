out_filter dc: six fwr idle and saturated

vdd vdd 0 {vdd}
vss vss 0 0

* nb from a bench diode, 1 uA a unit
ibias vdd nb 10u
XMD nb nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=10

* detectors at the cells' output common mode, vdiff set by one source
.param cm={vdd-0.23}
vcm cm vss {cm}
vd inp cm 0
einv inn cm inp cm -1
x0 vdd vss inp inn isum nb fwr
x1 vdd vss inp inn isum nb fwr
x2 vdd vss inp inn isum nb fwr
x3 vdd vss inp inn isum nb fwr
x4 vdd vss inp inn isum nb fwr
x5 vdd vss inp inn isum nb fwr
* summing wire
cwire isum vss 100f

xdut vdd vss isum out nb out_filter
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
let fold_headroom_v = abs(@m.xdut.xmp2.msky130_fd_pr__pfet_01v8[vds])-abs(@m.xdut.xmp2.msky130_fd_pr__pfet_01v8[vdsat])
let h2 = abs(@m.xdut.xmps.msky130_fd_pr__pfet_01v8[vds])-abs(@m.xdut.xmps.msky130_fd_pr__pfet_01v8[vdsat])
if h2 < fold_headroom_v
  let fold_headroom_v = h2
end
echo "out_full_v = $&out_full_v"
echo "step_mv = $&step_mv"
echo "vf_full_v = $&vf_full_v"
echo "fold_headroom_v = $&fold_headroom_v"
.endc
.end
