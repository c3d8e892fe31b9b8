.subckt bias_replica vdd vss nbl nbd on ref

* the drawn cell pair and tail, finger for finger, at a full cell current
XM1 on gp tail vss sky130_fd_pr__nfet_01v8 w=22.5 l=0.5 m=16 mult=16 ad=6.525 as=6.525 pd=45.58 ps=45.58 $ the drawn fingers, so the binned model matches the extracted cells
XM2 op gn tail vss sky130_fd_pr__nfet_01v8 w=22.5 l=0.5 m=16 mult=16 ad=6.525 as=6.525 pd=45.58 ps=45.58
XM3 tail nbl vss vss sky130_fd_pr__nfet_01v8 w=10 l=2 m=6 mult=6 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ the drawn tail fingers

* loads, each side two parallel strings of four cell segments
* a side is the cells' two-segment load, heads included, at four times its area for matching
XR1A1 op r1a1 vss sky130_fd_pr__res_high_po_5p73 l=16
XR1A2 r1a1 r1a2 vss sky130_fd_pr__res_high_po_5p73 l=16
XR1A3 r1a2 r1a3 vss sky130_fd_pr__res_high_po_5p73 l=16
XR1A4 r1a3 vdd vss sky130_fd_pr__res_high_po_5p73 l=16
XR1B1 op r1b1 vss sky130_fd_pr__res_high_po_5p73 l=16
XR1B2 r1b1 r1b2 vss sky130_fd_pr__res_high_po_5p73 l=16
XR1B3 r1b2 r1b3 vss sky130_fd_pr__res_high_po_5p73 l=16
XR1B4 r1b3 vdd vss sky130_fd_pr__res_high_po_5p73 l=16
XR2A1 on r2a1 vss sky130_fd_pr__res_high_po_5p73 l=16
XR2A2 r2a1 r2a2 vss sky130_fd_pr__res_high_po_5p73 l=16
XR2A3 r2a2 r2a3 vss sky130_fd_pr__res_high_po_5p73 l=16
XR2A4 r2a3 vdd vss sky130_fd_pr__res_high_po_5p73 l=16
XR2B1 on r2b1 vss sky130_fd_pr__res_high_po_5p73 l=16
XR2B2 r2b1 r2b2 vss sky130_fd_pr__res_high_po_5p73 l=16
XR2B3 r2b2 r2b3 vss sky130_fd_pr__res_high_po_5p73 l=16
XR2B4 r2b3 vdd vss sky130_fd_pr__res_high_po_5p73 l=16

* gain reference
* ix runs from op down one string, so gp - gn = ix r_a (7 units, about 22 mV) and ref = op - ix r_b.
* the pair taps the string 14 units down, where its gates sit at the output common mode as in the cells.
* r_b is 36 units, 1.1 % under 5.2 r_a, because the servo holds the replica's chord gain and the
* cells' small-signal gain sits above it by the pair's compression at 22 mV. the mean over mismatch
* samples sits 0.8 % under the nominal gain, and 36 units centres it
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
XRB14 b13 gp vss sky130_fd_pr__res_high_po_2p85 l=26
XRA1 gp a1 vss sky130_fd_pr__res_high_po_2p85 l=26
XRA2 a1 a2 vss sky130_fd_pr__res_high_po_2p85 l=26
XRA3 a2 a3 vss sky130_fd_pr__res_high_po_2p85 l=26
XRA4 a3 a4 vss sky130_fd_pr__res_high_po_2p85 l=26
XRA5 a4 a5 vss sky130_fd_pr__res_high_po_2p85 l=26
XRA6 a5 a6 vss sky130_fd_pr__res_high_po_2p85 l=26
XRA7 a6 gn vss sky130_fd_pr__res_high_po_2p85 l=26
XRC1 gn c1 vss sky130_fd_pr__res_high_po_2p85 l=26
XRC2 c1 c2 vss sky130_fd_pr__res_high_po_2p85 l=26
XRC3 c2 c3 vss sky130_fd_pr__res_high_po_2p85 l=26
XRC4 c3 c4 vss sky130_fd_pr__res_high_po_2p85 l=26
XRC5 c4 c5 vss sky130_fd_pr__res_high_po_2p85 l=26
XRC6 c5 c6 vss sky130_fd_pr__res_high_po_2p85 l=26
XRC7 c6 c7 vss sky130_fd_pr__res_high_po_2p85 l=26
XRC8 c7 c8 vss sky130_fd_pr__res_high_po_2p85 l=26
XRC9 c8 c9 vss sky130_fd_pr__res_high_po_2p85 l=26
XRC10 c9 c10 vss sky130_fd_pr__res_high_po_2p85 l=26
XRC11 c10 c11 vss sky130_fd_pr__res_high_po_2p85 l=26
XRC12 c11 c12 vss sky130_fd_pr__res_high_po_2p85 l=26
XRC13 c12 c13 vss sky130_fd_pr__res_high_po_2p85 l=26
XRC14 c13 c14 vss sky130_fd_pr__res_high_po_2p85 l=26
XRC15 c14 ref vss sky130_fd_pr__res_high_po_2p85 l=26
* the pair's gates reach op through unequal lengths of string, so during start-up a moving op
* puts a difference on them that the pair's gain returns to op; this holds the difference
XCG gp gn sky130_fd_pr__cap_mim_m3_1 w=60 l=60
XM4 ref nbd vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ a detector-tail unit: ix = v_ref / 46.8 r_u keeps dv flat over the resistor corners

* same ix out of on, so the string leaves the output difference alone
XM5 on nbd vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 16 um2, so the two copies match within 0.1 % of gain

.ends

.subckt bias_ota vdd vss inp inm out nbd

* pair, 800 um2 a device
XM1 d1 inm src vss sky130_fd_pr__nfet_01v8 w=80 l=10 ad=23.2 as=23.2 pd=160.58 ps=160.58
XM2 d2 inp src vss sky130_fd_pr__nfet_01v8 w=80 l=10 ad=23.2 as=23.2 pd=160.58 ps=160.58
XM0 src nbd vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1 ua, a low gm for the servo margin

* level-shifted pmos loads; a plain pmos diode would sit below the pair sources.
* loads in strong inversion, 32 um2 followers and the larger pair keep the ota offset near 0.5 mV sigma,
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

* dominant pole of the servo
XC1 out vss sky130_fd_pr__cap_mim_m3_1 w=112 l=112 $ 25 pf for 69 degrees at ss_cold with the 22 mV reference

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
Xreplica vdd vss nbli nbd on gp bias_replica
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
