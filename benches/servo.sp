gain servo loop and servo-biased cell gain
vdd vdd 0 {vdd}

* closed servo with a cell on nbl
ib1 vdd ibias1 10u
xbias vdd 0 ibias1 nbl nbd nbx vcm bias
vp inp vcm dc 0 ac 0.5
vn inn vcm dc 0 ac -0.5
xcell vdd 0 inp inn outp outn isum nbl nbd stage
xnext vdd 0 outp outn nextp nextn isum nbl nbd stage
vsum isum 0 {vdd-0.47}

* servo rebuilt from its parts and broken at the bleed gate; the parts take the ibias master's
* gate, as in the bias block, and the stages the detector tails' gate
ib2 vdd ibias2 10u
xref vdd 0 ibias2 nblr nbdr nbxr vcmr bias
xrep vdd 0 nblo nbdr ono gpo bias_replica
xota vdd 0 gpo ono ctla ibias2 bias_ota
xtail vdd 0 ctlb nblo ibias2 bias_tail
lbreak ctla ctlb 1e6
cinj ctlb inj 1
vinj inj 0 dc 0 ac 1

* five stage tails and the vcm device on the open nbl
vsumr isumr 0 {vdd-0.47}
xl1 vdd 0 vcmr vcmr l1p l1n isumr nblo nbdr stage
xl2 vdd 0 vcmr vcmr l2p l2n isumr nblo nbdr stage
xl3 vdd 0 vcmr vcmr l3p l3n isumr nblo nbdr stage
xl4 vdd 0 vcmr vcmr l4p l4n isumr nblo nbdr stage
xl5 vdd 0 vcmr vcmr l5p l5n isumr nblo nbdr stage
xvcmload vcmload nblo 0 0 sky130_fd_pr__nfet_01v8 w=3.75 l=4 ad=1.0875 as=1.0875 pd=8.08 ps=8.08
rvcmload vdd vcmload 30.2k

.control
save v(outp) v(outn) v(ctla) v(ctlb) v(nbl) v(vcm) v(xbias.on) v(xbias.gp) v(xbias.ctl) v(ono) v(gpo) v(nblo)
op
print v(nbl) v(vcm) v(xbias.on) v(xbias.gp) v(xbias.ctl) v(nblo) v(ctla) v(ono) v(gpo)
ac dec 20 10 1g
let loopgain = -v(ctla)/v(ctlb)
let lgmag = db(loopgain)
let lgph = 180*cph(loopgain)/pi
meas ac lg_dc find lgmag at=10
meas ac f_unity when lgmag=0
meas ac ph_unity find lgph when lgmag=0
let pm = 180 + ph_unity
let fu = f_unity
let ldc = lg_dc
echo "pm_deg = $&pm"
echo "fu_hz = $&fu"
echo "loop_dc_db = $&ldc"
ac lin 1 1k 1k
let g = mag(v(outp)-v(outn))
let gv = g
echo "cell_gain = $&gv"
.endc
.end
