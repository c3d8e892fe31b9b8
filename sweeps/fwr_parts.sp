fwr parts: rest current and step of a lone detector beside copies with parts drawn without mismatch

.include $ROOT/build/step_deck/fwr_variants.spice

vdd vdd 0 {vdd}
vss vss 0 0

ibias vdd ibias 10u
xbias vdd vss ibias nbl nbd nbx vcmb bias

* tail bias copied from nbd, shared by all four detectors
xcopy copy nbd vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
vcopy copy vss 0.8
fcopy nb vss vcopy 1
xdiode nb nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58

.param cm={vdd-0.23}
vcm cm vss {cm}
vd inp cm 0
einv inn cm inp cm -1

* each iout held at the lowest level the fold gives
vlone ilone vss {vdd-0.47}
vpairs ipairs vss {vdd-0.47}
vtails itails vss {vdd-0.47}
vcommon icommon vss {vdd-0.47}
xlone vdd vss inp inn ilone nb fwr
xpairs vdd vss inp inn ipairs nb fwr_ideal_tails
xtails vdd vss inp inn itails nb fwr_ideal_pairs
xcommon vdd vss inp inn icommon nb fwr_ideal

.control
* rest, with the lone detector's tails and idle split
op
let tail_a = @m.xlone.xmta.msky130_fd_pr__nfet_01v8[id]*1e6
let tail_b = @m.xlone.xmtb.msky130_fd_pr__nfet_01v8[id]*1e6
let split_a = @m.xlone.xma5.msky130_fd_pr__nfet_01v8[id]*1e6/tail_a
let split_b = @m.xlone.xmb5.msky130_fd_pr__nfet_01v8[id]*1e6/tail_b
echo "tail_a_ua = $&tail_a"
echo "tail_b_ua = $&tail_b"
echo "split_a = $&split_a"
echo "split_b = $&split_b"
foreach part lone pairs tails common
  let current = -i(v$part)*1e6
  echo "rest_ua_$part = $&current"
end

* both ends of a 0.33 V peak swing
alter vd dc = 0.165
op
foreach part lone pairs tails common
  let current = -i(v$part)*1e6
  echo "pos_ua_$part = $&current"
end
alter vd dc = -0.165
op
foreach part lone pairs tails common
  let current = -i(v$part)*1e6
  echo "neg_ua_$part = $&current"
end
.endc
.end
