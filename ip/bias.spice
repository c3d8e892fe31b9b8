.subckt bias_replica vdd vss nbl nbd on gp

* a cell pair at a full cell current; its 180 um2 a device holds the offset near 2 % of dv
XM1 on gp tail vss sky130_fd_pr__nfet_01v8 w=360 l=0.5 ad=104.4 as=104.4 pd=720.58 ps=720.58
XM2 op gn tail vss sky130_fd_pr__nfet_01v8 w=360 l=0.5 ad=104.4 as=104.4 pd=720.58 ps=720.58
XM3 tail nbl vss vss sky130_fd_pr__nfet_01v8 w=60 l=2 ad=17.4 as=17.4 pd=120.58 ps=120.58 $ the cells' tail device
* the cells' loads, so output resistance is inside the loop
XR1A op r1 vss sky130_fd_pr__res_high_po_5p73 l=16
XR1B r1 vdd vss sky130_fd_pr__res_high_po_5p73 l=16
XR2A on r2 vss sky130_fd_pr__res_high_po_5p73 l=16
XR2B r2 vdd vss sky130_fd_pr__res_high_po_5p73 l=16

* gain reference, ix = 1 ua through r_a (5 units, dv ~ 14 mV) and r_b (26 units), a ratio of 5.2
XRB1 op b1 vss sky130_fd_pr__res_high_po_2p85 l=26
XRB2 b1 b2 vss sky130_fd_pr__res_high_po_2p85 l=26
XRB3 b2 b3 vss sky130_fd_pr__res_high_po_2p85 l=26
XRB4 b3 b4 vss sky130_fd_pr__res_high_po_2p85 l=26
XRB5 b4 b5 vss sky130_fd_pr__res_high_po_2p85 l=26
XRB6 b5 b6 vss sky130_fd_pr__res_high_po_2p85 l=26
XRB7 b6 b7 vss sky130_fd_pr__res_high_po_2p85 l=26
XRB8 b7 b8 vss sky130_fd_pr__res_high_po_2p85 l=26
XRB9 b8 b9 vss sky130_fd_pr__res_high_po_2p85 l=26
XRB10 b9 b10 vss sky130_fd_pr__res_high_po_2p85 l=26
XRB11 b10 b11 vss sky130_fd_pr__res_high_po_2p85 l=26
XRB12 b11 b12 vss sky130_fd_pr__res_high_po_2p85 l=26
XRB13 b12 b13 vss sky130_fd_pr__res_high_po_2p85 l=26
XRB14 b13 b14 vss sky130_fd_pr__res_high_po_2p85 l=26
XRB15 b14 b15 vss sky130_fd_pr__res_high_po_2p85 l=26
XRB16 b15 b16 vss sky130_fd_pr__res_high_po_2p85 l=26
XRB17 b16 b17 vss sky130_fd_pr__res_high_po_2p85 l=26
XRB18 b17 b18 vss sky130_fd_pr__res_high_po_2p85 l=26
XRB19 b18 b19 vss sky130_fd_pr__res_high_po_2p85 l=26
XRB20 b19 b20 vss sky130_fd_pr__res_high_po_2p85 l=26
XRB21 b20 b21 vss sky130_fd_pr__res_high_po_2p85 l=26
XRB22 b21 b22 vss sky130_fd_pr__res_high_po_2p85 l=26
XRB23 b22 b23 vss sky130_fd_pr__res_high_po_2p85 l=26
XRB24 b23 b24 vss sky130_fd_pr__res_high_po_2p85 l=26
XRB25 b24 b25 vss sky130_fd_pr__res_high_po_2p85 l=26
XRB26 b25 gp vss sky130_fd_pr__res_high_po_2p85 l=26
XRA1 gp a1 vss sky130_fd_pr__res_high_po_2p85 l=26
XRA2 a1 a2 vss sky130_fd_pr__res_high_po_2p85 l=26
XRA3 a2 a3 vss sky130_fd_pr__res_high_po_2p85 l=26
XRA4 a3 a4 vss sky130_fd_pr__res_high_po_2p85 l=26
XRA5 a4 gn vss sky130_fd_pr__res_high_po_2p85 l=26
XM4 gn nbd vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* same ix out of on, so the chain leaves the output difference alone
XM5 on nbd vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends

.subckt bias_ota vdd vss inp inm out nbd

* 200 um2 a device, about 0.4 mV of offset
XM1 d1 inm src vss sky130_fd_pr__nfet_01v8 w=40 l=5 ad=11.6 as=11.6 pd=80.58 ps=80.58
XM2 d2 inp src vss sky130_fd_pr__nfet_01v8 w=40 l=5 ad=11.6 as=11.6 pd=80.58 ps=80.58
XM0 src nbd vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1 ua, a low gm for the servo margin

* level-shifted pmos loads; a plain pmos diode would sit below the pair sources.
* loads in strong inversion and 32 um2 followers keep the ota offset near 0.85 mV sigma,
* and 2 uA followers keep the inner pole above 5 MHz
XP1 d1 g1 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
XF1 vdd d1 g1 vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XS1 g1 nbd vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XP2 d2 g2 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
XF2 vdd d2 g2 vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XS2 g2 nbd vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* each load is a local loop with its own second pole at the follower; these caps keep it stable
XC2 d1 vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16
XC3 d2 vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16

* output mirror, long for matching at 0.5 uA
XP3 m1 g1 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
XN1 m1 m1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
XN2 out m1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
XP4 out g2 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58

* dominant pole of the servo, 14 pF for 72 degrees at ss_cold
XC1 out vss sky130_fd_pr__cap_mim_m3_1 w=84 l=84

.ends

.subckt bias_tail vdd vss ctl nbl nbd

* own pmos reference, 1 uA
XM3 pr nbd vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP2 pr pr vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* about 14 uA into the diode, a little above its need at ff_hot; this caps the
* cell tails so that the servo has no stable state at full current during start-up
XP1 nbl pr vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 m=14 mult=14 ad=0.58 as=0.58 pd=4.58 ps=4.58

* 1/32 of a cell tail
XM1 nbl nbl vss vss sky130_fd_pr__nfet_01v8 w=3.75 l=4 ad=1.0875 as=1.0875 pd=8.08 ps=8.08

* bleed, steered by the servo
XM2 nbl ctl vss vss sky130_fd_pr__nfet_01v8 w=3.75 l=2 ad=1.0875 as=1.0875 pd=8.08 ps=8.08

* ripple filter
XC1 nbl vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30

.ends

.subckt bias_reference vdd vss nb nref
Xamp vdd vss nb x oa reference_amp
Xout vdd vss nb oa x nref reference_out
.ends

.subckt reference_amp vdd vss nb x oa

* ibias copies, 1 ua a unit
XM1A pr nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 2 ua sets the pmos bank, as two draws
XM1B pr nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP1A pr pr vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1 ua a unit, long for the copies' ratio
XP1B pr pr vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XP2 vr pr vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 m=5 mult=5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 5 ua into the zero-tc diode
XP3 oa pr vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ half the amplifier tail

* v_ref, the nmos zero-tc point near 2.5 ua/um at l=8
XM2 vr vr vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ long, for mismatch and a flat v_gs over the corners

* error amplifier; oa rises when x is above v_ref
XMA oa vr tail vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 16 um2 a side, offset under 0.3 % of v_ref
XMB vdd x tail vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMT tail nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 m=2 mult=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 2 ua
XCC oa vdd sky130_fd_pr__cap_mim_m3_1 w=94 l=94 $ dominant pole, 17.6 pf for 67 degrees at ss_cold; to vdd, so the pass gate follows the supply above the loop

.ends

.subckt reference_out vdd vss nb oa x nref

* follower down to the pass gate, which sits near 0.36 v at ss_cold
XF vdd oa gp gp sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ short for a small v_gs; own p-well, so gp follows oa and vdd without body effect
XFT gp nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 m=2 mult=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 2 ua

* pass device of two units and its copy of four, so the copy carries 2 i_ref
XPP1 x gp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ wide for a small v_sg at 1.62 v
XPP2 x gp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
XPC1 nref gp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ units of the pass device, drawn apart so that mismatch averages
XPC2 nref gp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
XPC3 nref gp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
XPC4 nref gp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58

* r_ref, 15.6 units of the filter's r_f unit (fifteen in series, then one in parallel with four),
* so i_ref = v_ref / 15.6 r_u and the step at tt sits near 79 mv
XR1 x r1 vss sky130_fd_pr__res_high_po_0p69 l=39
XR2 r1 r2 vss sky130_fd_pr__res_high_po_0p69 l=39
XR3 r2 r3 vss sky130_fd_pr__res_high_po_0p69 l=39
XR4 r3 r4 vss sky130_fd_pr__res_high_po_0p69 l=39
XR5 r4 r5 vss sky130_fd_pr__res_high_po_0p69 l=39
XR6 r5 r6 vss sky130_fd_pr__res_high_po_0p69 l=39
XR7 r6 r7 vss sky130_fd_pr__res_high_po_0p69 l=39
XR8 r7 r8 vss sky130_fd_pr__res_high_po_0p69 l=39
XR9 r8 r9 vss sky130_fd_pr__res_high_po_0p69 l=39
XR10 r9 r10 vss sky130_fd_pr__res_high_po_0p69 l=39
XR11 r10 r11 vss sky130_fd_pr__res_high_po_0p69 l=39
XR12 r11 r12 vss sky130_fd_pr__res_high_po_0p69 l=39
XR13 r12 r13 vss sky130_fd_pr__res_high_po_0p69 l=39
XR14 r13 r14 vss sky130_fd_pr__res_high_po_0p69 l=39
XR15 r14 r15 vss sky130_fd_pr__res_high_po_0p69 l=39
XR16 r15 vss vss sky130_fd_pr__res_high_po_0p69 l=39
XR17 r15 r17 vss sky130_fd_pr__res_high_po_0p69 l=39
XR18 r17 r18 vss sky130_fd_pr__res_high_po_0p69 l=39
XR19 r18 r19 vss sky130_fd_pr__res_high_po_0p69 l=39
XR20 r19 vss vss sky130_fd_pr__res_high_po_0p69 l=39

* six detector-tail units share 2 i_ref, so one unit carries v_ref / 46.8 r_u
XMO1 nref nref vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ the tails' own unit, so the ratio holds over the corners
XMO2 nref nref vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMO3 nref nref vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMO4 nref nref vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMO5 nref nref vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMO6 nref nref vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends

.subckt bias vdd vss ibias nbl nbd nbx vcm

* ibias master, ten w=1 l=2 units so that one unit copies exactly 1 uA
XM1 ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 m=10 mult=10 ad=0.29 as=0.29 pd=2.58 ps=2.58

* detector tails take v_ref / r_u from the slope reference, so the slope follows no resistor corner
Xreference vdd vss ibias nref bias_reference
XR9 nref nbd vss sky130_fd_pr__res_high_po_0p35 l=20
XC1 nbd vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* nbx is an rc-filtered copy of the master gate
XR10 ibias nbx vss sky130_fd_pr__res_high_po_0p35 l=20
XC2 nbx vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* servo
Xreplica vdd vss nbli ibias on gp bias_replica
Xota vdd vss gp on ctl ibias bias_ota
Xtail vdd vss ctl nbli ibias bias_tail

* limited cells kick their tail nodes at twice the carrier and couple into nbl through
* the tail overlap, so the cells get an rc-filtered copy and the replica stays clean
XR11 nbli nbl vss sky130_fd_pr__res_high_po_0p35 l=50
XC4 nbl vss sky130_fd_pr__cap_mim_m3_1 w=70 l=70

* vcm, 1/32 of a cell tail into 16 cell loads
XM5 vcm nbli vss vss sky130_fd_pr__nfet_01v8 w=3.75 l=4 ad=1.0875 as=1.0875 pd=8.08 ps=8.08
XRV1 vdd v1 vss sky130_fd_pr__res_high_po_5p73 l=32
XRV2 v1 v2 vss sky130_fd_pr__res_high_po_5p73 l=32
XRV3 v2 v3 vss sky130_fd_pr__res_high_po_5p73 l=32
XRV4 v3 v4 vss sky130_fd_pr__res_high_po_5p73 l=32
XRV5 v4 v5 vss sky130_fd_pr__res_high_po_5p73 l=32
XRV6 v5 v6 vss sky130_fd_pr__res_high_po_5p73 l=32
XRV7 v6 v7 vss sky130_fd_pr__res_high_po_5p73 l=32
XRV8 v7 v8 vss sky130_fd_pr__res_high_po_5p73 l=32
XRV9 v8 v9 vss sky130_fd_pr__res_high_po_5p73 l=32
XRV10 v9 v10 vss sky130_fd_pr__res_high_po_5p73 l=32
XRV11 v10 v11 vss sky130_fd_pr__res_high_po_5p73 l=32
XRV12 v11 v12 vss sky130_fd_pr__res_high_po_5p73 l=32
XRV13 v12 v13 vss sky130_fd_pr__res_high_po_5p73 l=32
XRV14 v13 v14 vss sky130_fd_pr__res_high_po_5p73 l=32
XRV15 v14 v15 vss sky130_fd_pr__res_high_po_5p73 l=32
XRV16 v15 vcm vss sky130_fd_pr__res_high_po_5p73 l=32
XC3 vcm vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ holds vcm against the cells' input kick

.ends
