.subckt fwr vdd vss inp inn iout nb
* pair a, big side on inp
* w/l 12 puts both pairs near weak inversion, the narrowest transition that keeps l off dibl
XMA1 vdd inp sa vss sky130_fd_pr__nfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ 12 um2 units hold the idle split, and so the step, under 1 % sigma
XMA2 vdd inp sa vss sky130_fd_pr__nfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMA3 vdd inp sa vss sky130_fd_pr__nfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMA4 vdd inp sa vss sky130_fd_pr__nfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMA5 iout inn sa vss sky130_fd_pr__nfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ small side, one unit of k = 4

* pair b, big side on inn
XMB1 vdd inn sb vss sky130_fd_pr__nfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMB2 vdd inn sb vss sky130_fd_pr__nfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMB3 vdd inn sb vss sky130_fd_pr__nfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMB4 vdd inn sb vss sky130_fd_pr__nfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMB5 iout inp sb vss sky130_fd_pr__nfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58

* two tails of seven units, 7.6 ua at tt from the slope reference
XMTA sa nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=7 mult=7 $ 16 um2 for matching, long for a third of the output conductance
XMTB sb nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=7 mult=7
.ends
