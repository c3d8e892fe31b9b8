.subckt lim_cell vdd vss inp inn outp outn nb

* input pair, written as the drawn fingers so that the binned model sees what is drawn
* 360 um wide keeps gm/id near 22 at tt for the noise of a 1.8k load, l=0.5 as in the replica.
* the short gate halves the load this pair puts on the previous tap, a load that falls away as the pair switches
XM1 outn inp tail vss sky130_fd_pr__nfet_01v8 w=22.5 l=0.5 m=16 mult=16 ad=6.525 as=6.525 pd=45.58 ps=45.58
XM2 outp inn tail vss sky130_fd_pr__nfet_01v8 w=22.5 l=0.5 m=16 mult=16 ad=6.525 as=6.525 pd=45.58 ps=45.58

* tail, the replica's tail fingers, ~255 ua at tt
XM3 tail nb vss vss sky130_fd_pr__nfet_01v8 w=10 l=2 m=6 mult=6 ad=2.9 as=2.9 pd=20.58 ps=20.58

* loads, r_l ~ 1.85k sets the first pair's noise at a gain of 5
* two segments a side, as drawn interleaved; the second head resistance is 3.6 % of r_l, so the replica is split alike
XR1A outp r1 vss sky130_fd_pr__res_high_po_5p73 l=16
XR1B r1 vdd vss sky130_fd_pr__res_high_po_5p73 l=16
XR2A outn r2 vss sky130_fd_pr__res_high_po_5p73 l=16
XR2B r2 vdd vss sky130_fd_pr__res_high_po_5p73 l=16

* tap loads, nfet gates held in inversion by the taps' common mode
* 100 um2 a side, about 0.8 pf: a linear share of the tap pole as large as the next pair's gate, pole near 34 mhz at tt.
* a gate and not a mim, so the share follows the pair's own gate over the process corners
XMC1 vss outp vss vss sky130_fd_pr__nfet_01v8 w=20 l=5 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMC2 vss outn vss vss sky130_fd_pr__nfet_01v8 w=20 l=5 ad=5.8 as=5.8 pd=40.58 ps=40.58

.ends
