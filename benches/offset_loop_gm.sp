offset_loop transconductance and range

.param vl={0.50+0.41*(vdd-1.8)}
.param vcm={vdd-vl/2}
.param vt1={vdd-vl/2}

* bias stand-in
vdd vdd 0 {vdd}
ib vdd nbd 10u
XMB nbd nbd 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=10

* ota with its output held at the correction reference
vsupo vdd vddo 0
vcm cm 0 {vcm}
vdiff vd 0 0
ep senp cm vd 0 0.5
en senn cm vd 0 -0.5
xota vddo 0 senp senn vint nbd offset_ota
eref hold 0 xcorr.r 0 1
vout hold vint 0

* correction pair with corp and corn at the cell output level
vsupc vdd vddc 0
vc vc 0 0
ec vc2 xcorr.r vc 0 1
xcorr vddc 0 vc2 corp corn nbd offset_corr
vcorp vt1 corp 0
vcorn vt1 corn 0
vt1 vt1 0 {vt1}

* whole block, so that the netlist carries it
vsupl vdd vddl 0
vlp vt1 lp 0
vln vt1 ln 0
xloop vddl 0 cm cm lp ln nbd offset_loop

.control
op
let itot = (i(vsupo) + i(vsupc) + i(vcorp) + i(vcorn))*1e6
let vref = v(xcorr.r)
let tailc = v(xcorr.ctail)
let m3sd = v(xota.m3) - v(xota.d1)
echo "itotal_ua = $&itot"
echo "vref_v = $&vref"
echo "corr_tail_v = $&tailc"
echo "mirror_vsd_v = $&m3sd"

* ota sweep
dc vdiff -0.6 0.6 0.005
let iout = -i(vout)
let gm = deriv(iout)
meas dc gm0 find gm at=0
meas dc i0 find iout at=0
let gmn = gm/gm0
let vdv = v(vd)
let lin = 0.6
let k = 0
let n = length(gmn)
repeat $&n
  if (gmn[k] < 0.9) & (abs(vdv[k]) < lin)
    let lin = abs(vdv[k])
  end
  let k = k + 1
end
let gmus = gm0*1e6
let linmv = 1e3*lin
let offmv = -1e3*i0/gm0
echo "gm_ota_us = $&gmus"
echo "linear_mv = $&linmv"
echo "offset_mv = $&offmv"

* correction sweep about the reference
dc vc -0.6 0.6 0.005
let idiff = i(vcorp) - i(vcorn)
let gc = deriv(idiff)
meas dc gc0 find gc at=0
let gcus = gc0*1e6
let rng = (maximum(idiff) - minimum(idiff))*1e6
echo "gm_corr_us = $&gcus"
echo "range_ua = $&rng"
.endc
.end
