.subckt rssi vdd vss inp inn ibias out

* input coupling
* 10.4 pf a side, corner 15 khz with rb
xcouplep inp t0p sky130_fd_pr__cap_mim_m3_1 w=72 l=72
xcouplen inn t0n sky130_fd_pr__cap_mim_m3_1 w=72 l=72
* 3 mohm: below the loop corner, rb noise rises on the coupling capacitor, so it is kept high
xbiasp t0p vcm vss sky130_fd_pr__res_high_po_0p35 l=3000
xbiasn t0n vcm vss sky130_fd_pr__res_high_po_0p35 l=3000

* detectors and limiters
xdetector0 vdd vss t0p t0n isum nbd fwr
xstage1 vdd vss t0p t0n t1p t1n isum nbl nbd stage
xstage2 vdd vss t1p t1n t2p t2n isum nbl nbd stage
xstage3 vdd vss t2p t2n t3p t3n isum nbl nbd stage
xstage4 vdd vss t3p t3n t4p t4n isum nbl nbd stage
xstage5 vdd vss t4p t4n t5p t5n isum nbl nbd stage

* t5 load, a copy of a cell's input pair with its drains on vdd.
* it gives t5 the load of t1 to t4, which falls as the pair switches, so det5 follows its tap as the others do
XMD1 vdd t5p dummy vss sky130_fd_pr__nfet_01v8 w=22.5 l=0.5 m=16 mult=16 ad=6.525 as=6.525 pd=45.58 ps=45.58
XMD2 vdd t5n dummy vss sky130_fd_pr__nfet_01v8 w=22.5 l=0.5 m=16 mult=16 ad=6.525 as=6.525 pd=45.58 ps=45.58
XMD3 dummy nbl vss vss sky130_fd_pr__nfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ ~22 ua; the law moves by 0.01 db or less from 9 to 66 ua

xloop vdd vss t5p t5n t1p t1n nbx offset_loop
xfilter vdd vss isum out nbx out_filter
xbias vdd vss ibias nbl nbd nbx vcm bias

* wire loads, estimated
cwiresum isum vss 150f
cwire0p t0p vss 30f
cwire0n t0n vss 30f
cwire5p t5p vss 60f
cwire5n t5n vss 60f
cwirecp t1p vss 60f
cwirecn t1n vss 60f
cwirecm vcm vss 40f
.ends
