.subckt out_filter vdd vss isum out nb

* level-shifted fold, 2:1 into the filter
* isum sits one pmos vgs below vdd plus one nmos vgs, never a plain pmos diode
XMN1 vdd isum gp gp sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ weak inversion for gm, keeps mp1 saturated at ff_hot; own p-well, so that isum and gp move with vdd alike
XMN1T gp nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=10 mult=10 $ 10 ua puts the gp pole far above the fold loop
XMP1A isum gp vdd vdd sky130_fd_pr__pfet_01v8 w=60 l=1 ad=17.4 as=17.4 pd=120.58 ps=120.58 $ twice mp2, for the 2:1 fold
XMP1B isum gp vdd vdd sky130_fd_pr__pfet_01v8 w=60 l=1 ad=17.4 as=17.4 pd=120.58 ps=120.58
XMP2 vf gp vdd vdd sky130_fd_pr__pfet_01v8 w=60 l=1 ad=17.4 as=17.4 pd=120.58 ps=120.58 $ wide, v_dsat near 0.1 v, so that it keeps 0.1 v at the top at 1.62 v
* slows the fold loop well under the gp pole, which the w=60 pmos gates pulled down; it goes to
* vdd, because isum must follow the supply for the fold to hold its current
XCS isum vdd sky130_fd_pr__cap_mim_m3_1 w=40 l=40 $ 40 um, so the fold loop's step overshoots 2 % at most with its follower in its own well

* pmos bank, 8 ua a unit
* the feed and the lift mirror's sink largely cancel at vf, so their mismatch spreads out's rest
* level. the bank's units are long for matching, l=4 at the w/l that keeps mps's v_dsat low; a longer
* mps bends the fold's output line and the law with it
XMPD pb pb vdd vdd sky130_fd_pr__pfet_01v8 w=60 l=4 ad=17.4 as=17.4 pd=120.58 ps=120.58 $ w/l 15 for a low v_dsat in mps, l=4 for matching
XMPDT pb nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=8 mult=8
XMPF vt pb vdd vdd sky130_fd_pr__pfet_01v8 w=60 l=4 ad=17.4 as=17.4 pd=120.58 ps=120.58 m=2 mult=2 $ the feed, 16 ua into the replica; same unit as xmpd
XMPS vf pb vdd vdd sky130_fd_pr__pfet_01v8 w=60 l=4 ad=17.4 as=17.4 pd=120.58 ps=120.58 m=4 mult=4 $ 2 x feed, so only the replica vgs is left on vf

* follower vgs replica
* vt stands for the follower's vgs, and the mirror sinks 2 (i_feed - vt/r_t) from vf, which lifts vf
* by 2 r_f vt / r_t. r_t = 4.5 units against r_f = 2 lifts it by 8/9 of vt, so out sits about 0.05 v
* over 0.2 v at rest at the cold corners and the fold keeps its headroom at the top at 1.62 v.
* the units are twice as long as the follower's for matching, and vt reads 17 to 47 mv over its vgs;
* larger units slow vt, and the mirror then no longer cancels the feed's coupling from vdd near 1 mhz
XMD1 vt vt vss vss sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ the follower's width, l=2 for matching with the mirror
XMD2 vt vt vss vss sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMD3 vt vt vss vss sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMD4 vt vt vss vss sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
XRT1 vt rt1 vss sky130_fd_pr__res_high_po_0p69 l=39
XRT2 rt1 rt2 vss sky130_fd_pr__res_high_po_0p69 l=39
XRT3 rt2 rt3 vss sky130_fd_pr__res_high_po_0p69 l=39
XRT4 rt3 rt4 vss sky130_fd_pr__res_high_po_0p69 l=39
XRT5 rt4 vss vss sky130_fd_pr__res_high_po_0p69 l=39 $ the last half unit, two in parallel
XRT6 rt4 vss vss sky130_fd_pr__res_high_po_0p69 l=39
XMM1 vf vt vss vss sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 2:1 of the replica's four units, the same unit so that the mirror matches
XMM2 vf vt vss vss sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMM3 vf vt vss vss sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMM4 vf vt vss vss sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMM5 vf vt vss vss sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMM6 vf vt vss vss sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMM7 vf vt vss vss sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMM8 vf vt vss vss sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58

* first pole, r_f = 2 units (~38 kohm) for ~79 mv a detector after the 2:1 fold
XRF1 vf rf1 vss sky130_fd_pr__res_high_po_0p69 l=39
XRF2 rf1 vss vss sky130_fd_pr__res_high_po_0p69 l=39
XCF vf vss sky130_fd_pr__cap_mim_m3_1 w=31 l=31

* second pole; the two give -90 degrees near 1.3 MHz and 0.6 us of settling at tt
XR21 vf r21 vss sky130_fd_pr__res_high_po_0p69 l=39
XR22 r21 r22 vss sky130_fd_pr__res_high_po_0p69 l=39
XR23 r22 r23 vss sky130_fd_pr__res_high_po_0p69 l=39
XR24 r23 vg vss sky130_fd_pr__res_high_po_0p69 l=39
XC2 vg vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* output follower in its own p-well, 12 ua; w=10 units halve its v_gs density for the top's headroom
XMF1 vdd vg out out sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMF2 vdd vg out out sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMF3 vdd vg out out sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMF4 vdd vg out out sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMF5 vdd vg out out sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMF6 vdd vg out out sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMF7 vdd vg out out sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMF8 vdd vg out out sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMFT out nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=12 mult=12
.ends
