.subckt lim_cell vdd vss inp inn outp outn nb

* input pair, gm/id ~ 20 at 85 uA a side; l=1 for offset and to match the replica
XM1 outn inp tail vss sky130_fd_pr__nfet_01v8 w=181 l=1 ad=52.49 as=52.49 pd=362.58 ps=362.58
XM2 outp inn tail vss sky130_fd_pr__nfet_01v8 w=181 l=1 ad=52.49 as=52.49 pd=362.58 ps=362.58

* tail, same device as the replica tail, ~175 uA at tt
XM3 tail nb vss vss sky130_fd_pr__nfet_01v8 w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58

* loads, r_l ~ 2.65k so that i_t r_l ~ 0.45 V
XR1 outp vdd vss sky130_fd_pr__res_high_po_5p73 l=45
XR2 outn vdd vss sky130_fd_pr__res_high_po_5p73 l=45

* load caps, sized with the next cell and the rectifier for fp ~ 40 MHz
XC1 outp vss sky130_fd_pr__cap_mim_m3_1 w=11.6 l=11.6
XC2 outn vss sky130_fd_pr__cap_mim_m3_1 w=11.6 l=11.6

.ends
