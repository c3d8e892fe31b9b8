.subckt offset_ota vdd vss senp senn vint nb
* input pair
* 128 um2 a device keeps its share of the offset near 0.4 mV
XM1 d1 senp s1 vss sky130_fd_pr__nfet_01v8 w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM2 vint senn s2 vss sky130_fd_pr__nfet_01v8 w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58
* 2 mohm a side: gm ~0.39 us, linear past 0.6 V differential
XRS1 s1 tail vss sky130_fd_pr__res_high_po_0p35 l=2000
XRS2 s2 tail vss sky130_fd_pr__res_high_po_0p35 l=2000
XMT tail nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=6 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ ~0.4 ua tail
* a zero near 1 mhz across each source resistor buys the loop's phase margin
XCS1 s1 tail sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
XCS2 s2 tail sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5

* level-shifted mirror
* 0.16 V across each source resistor dilutes the pmos mismatch, about all that ss_cold allows
XRM3 vdd m3 vss sky130_fd_pr__res_high_po_0p69 l=1650
XRM4 vdd m4 vss sky130_fd_pr__res_high_po_0p69 l=1650
* wide and short for a low vsg at ss_cold, 256 um2 for matching
XM3 d1 g m3 vdd sky130_fd_pr__pfet_01v8 w=64 l=4 ad=18.56 as=18.56 pd=128.58 ps=128.58
XM4 vint g m4 vdd sky130_fd_pr__pfet_01v8 w=64 l=4 ad=18.56 as=18.56 pd=128.58 ps=128.58
* body on source (isolated p-well) so that its vgs follows the pmos over corners
* w=4 at 4 ua keeps the 1 ua density, so vgs stays under the pmos vsg, and puts the gate pole near 4 MHz
XM5 vdd d1 g g sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMF g nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=4 mult=4 $ 4 ua follower bias
* the follower bootstraps its own gate, so d1 needs this to keep the mirror's local loop from ringing near 3 MHz
XCD d1 vss sky130_fd_pr__cap_mim_m3_1 w=11 l=11

* integrator
* a gate capacitor in inversion: its oxide does not follow the resistor corner as a mim would,
* which keeps the loop's gm/c within the high-pass window over corners
XCI vss vint vss vss sky130_fd_pr__nfet_01v8 w=21.5 l=20 m=11 mult=11 ad=6.235 as=6.235 pd=43.58 ps=43.58
.ends offset_ota

.subckt offset_corr vdd vss vint corp corn nb
* correction pair
* wide for a low vgs, which keeps the tail out of triode at ss_cold
XMC1 corp vint c1 vss sky130_fd_pr__nfet_01v8 w=48 l=0.5 ad=13.92 as=13.92 pd=96.58 ps=96.58
XMC2 corn rf c2 vss sky130_fd_pr__nfet_01v8 w=48 l=0.5 ad=13.92 as=13.92 pd=96.58 ps=96.58
* ~4 kohm a side sets gm_corr; 1.41 um wide so that it follows r_l over temperature
XRC1 c1 ctail vss sky130_fd_pr__res_high_po_1p41 l=17
XRC2 c2 ctail vss sky130_fd_pr__res_high_po_1p41 l=17
XMCT ctail nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=62 mult=62 $ 62 ua, +-15 mv at the input over every corner at a gain of 5.2

* reference
* replica of the ota's diode side at twice its current, so vint rests where the ota is balanced
XMRT r nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=6 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRRM vdd rm vss sky130_fd_pr__res_high_po_1p41 l=1740
XMRP r rg rm vdd sky130_fd_pr__pfet_01v8 w=64 l=4 ad=18.56 as=18.56 pd=128.58 ps=128.58 m=2 mult=2
XMRF vdd r rg rg sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ the ota's follower, same size and current
XMRS rg nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=4 mult=4
* holds the reference quiet; its local loop rang with t1 coupled in through the pair
XCR r vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* reference filter
* r follows vdd, while vint sits on its capacitor to vss, so supply ripple would enter t1 as a
* difference; a 2 khz filter to vss makes both sides see vss and also drops the reference's noise
XRF r rf vss sky130_fd_pr__res_high_po_0p35 l=4000
XCF vss rf vss vss sky130_fd_pr__nfet_01v8 w=20 l=20 m=6 mult=6 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 18 pf, the integrator's kind of capacitor
.ends offset_corr

.subckt offset_loop vdd vss senp senn corp corn nb
xota vdd vss senp senn vint nb offset_ota
xcorr vdd vss vint corp corn nb offset_corr
.ends offset_loop
