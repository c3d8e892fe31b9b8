two cascaded lim_cells hard-limited at 10.7 MHz
* the schematic cell, so that its devices can be probed; the drawn stage adds only capacitance,
* so the headroom of its operating points is the same
.include ../ip/lim_cell.spice
vdd vdd 0 {vdd}
ib vdd ibias 10u
xbias vdd 0 ibias nbl nbd nbx vcm bias

* 200 mV peak differential, far past the first cell's limit
vp inp vcm dc 0 sin(0 0.1 10.7meg)
vn inn vcm dc 0 sin(0 -0.1 10.7meg)
x1 vdd 0 inp inn o1p o1n nbl lim_cell
x2 vdd 0 o1p o1n o2p o2n nbl lim_cell
x3 vdd 0 o2p o2n o3p o3n nbl lim_cell
c1p o1p 0 40f
c1n o1n 0 40f
c2p o2p 0 40f
c2n o2n 0 40f

.control
save v(o2p) v(o2n)
tran 1n 4u 0.5u
let vd = v(o2p)-v(o2n)
meas tran vmax max vd from=3.5u to=4u
meas tran vmin min vd from=3.5u to=4u
let vl = (vmax-vmin)/2
echo "vl_v = $&vl"

* headroom at each extreme of the swing, from a dc point with the first cell switched
set heads = ( )
foreach pol 1 -1
  alter vp dc = $pol * 0.15
  alter vn dc = $pol * -0.15
  op
  let hh = 10
  foreach dev x2.xm1 x2.xm2 x2.xm3 x3.xm1 x3.xm2 x3.xm3
    let h = @m.{$dev}.msky130_fd_pr__nfet_01v8[vds] - @m.{$dev}.msky130_fd_pr__nfet_01v8[vdsat]
    let hh = (hh + h - abs(hh - h))/2
  end
  set heads = ( $heads $&hh )
end
let hmin = ($heads[1] + $heads[2] - abs($heads[1] - $heads[2]))/2
echo "headroom_v = $&hmin"
.endc
.end
