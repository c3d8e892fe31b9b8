fwr law: dc transfer, mean iout against a 10.7 MHz sine, headroom

vdd vdd 0 {vdd}
vss vss 0 0

ibias vdd ibias 10u
xbias vdd vss ibias nbl nbd nbx vcmb bias

* tail bias copied from nbd and scaled by vref_scale; headroom is taken with v_ref 8 % high
.param vref_scale=1
xcopy copy nbd vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ the tails' unit
vcopy copy vss 0.8
fscale nb vss vcopy {vref_scale}
xscaled nb nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58

* inputs at the cells' output common mode
.param cm={vdd-0.23}
vcm cm vss {cm}
vd inp cm dc 0 ac 0 sin(0 0.1 10.7meg)
einv inn cm inp cm -1

* iout at the lowest isum the fold gives (ss_cold_res_low), conservative elsewhere
vsum iout vss {vdd-0.47}

xdut vdd vss inp inn iout nb fwr

.control
set wr_singlescale
dc vd -0.6 0.6 0.0025
let idet = -i(vsum)*1e6
let vdiff = v(inp)-v(inn)
wrdata fwr_dc.txt vdiff idet
meas dc idle_ua find idet when vdiff=0
meas dc ipos find idet when vdiff=0.33
meas dc ineg find idet when vdiff=-0.33
let full_ua = (ipos+ineg)/2-idle_ua
echo "idle_ua = $&idle_ua"
echo "full_ua = $&full_ua"

* mean over whole periods after 4 periods of settling
* vectors do not survive a new plot, so the search carries its state in variables
let target = idle_ua+full_ua/2
set target = "$&target"
set last_rms = 0
set last_mean = "$&idle_ua"
set half_mv = 0
foreach rms 0.06 0.07 0.08 0.09 0.1 0.105 0.11 0.115 0.12 0.125 0.13 0.135 0.14 0.15 0.16 0.18
  let peak = $rms*sqrt(2)/2
  alter @vd[sin] = [ 0 $&peak 10.7meg ]
  tran 0.5n 0.84112u 0.37383u
  let idyn = -i(vsum)*1e6
  meas tran iavg avg idyn from=0.37383u to=0.84112u
  let found = $half_mv
  if found = 0
    if iavg >= $target
      let half = 1e3*($last_rms+($rms - $last_rms)*($target - $last_mean)/(iavg - $last_mean))
      set half_mv = "$&half"
    end
  end
  set last_rms = $rms
  set last_mean = "$&iavg"
end
echo "half_mv = $half_mv"

* input capacitance a side, differential drive
alter @vd[acmag] = 1
ac lin 1 10.7meg 10.7meg
let cin_ff = abs(imag(i(vd)))/(2*pi*10.7e6)*1e15
echo "cin_ff = $&cin_ff"

* top of a 0.33 V pk swing, one input at vdd
alterparam vref_scale = 1.08
reset
alter vcm dc = {vdd-0.165}
alter vd dc = 0.165
op
let h1 = @m.xdut.xmb5.msky130_fd_pr__nfet_01v8[vds]-@m.xdut.xmb5.msky130_fd_pr__nfet_01v8[vdsat]
let h2 = @m.xdut.xmtb.msky130_fd_pr__nfet_01v8[vds]-@m.xdut.xmtb.msky130_fd_pr__nfet_01v8[vdsat]
let h3 = @m.xdut.xmta.msky130_fd_pr__nfet_01v8[vds]-@m.xdut.xmta.msky130_fd_pr__nfet_01v8[vdsat]
let h4 = @m.xdut.xma1.msky130_fd_pr__nfet_01v8[vds]-@m.xdut.xma1.msky130_fd_pr__nfet_01v8[vdsat]
let headroom_v = h1
if h2 < headroom_v
  let headroom_v = h2
end
if h3 < headroom_v
  let headroom_v = h3
end
if h4 < headroom_v
  let headroom_v = h4
end
echo "headroom_v = $&headroom_v"
.endc
.end
