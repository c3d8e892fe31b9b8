weyr-logamp input noise of the drawn first stage at 10.7 mhz

* bench bias in place of the servo. The tail current is the one that the replica
* servo sets at each corner (lim_cell_ac on the schematic: 134.1, 174.6 and
* 229.2 ua at ss_cold, tt and ff_hot), picked here by the corner's supply, and it
* must be renewed whenever the cell is resized. The diode is the tail device and
* the rc copies the bias block's filter on nbl. The detectors get 1 ua a unit.
.param itail = {vdd < 1.7 ? 134.1u : vdd > 1.9 ? 229.2u : 174.6u}
.param tail_w = 40
.param load_l = 45

vdd vdd 0 {vdd}
itail vdd nbli {itail}
xtaildiode nbli nbli 0 0 sky130_fd_pr__nfet_01v8 w={tail_w} l=2 ad={0.29*tail_w} as={0.29*tail_w} pd={2*tail_w+0.58} ps={2*tail_w+0.58} $ the cell's tail device
rfilter nbli nbl 47k
cfilter nbl 0 9.8p
idetector vdd nbd 10u
xdetectordiode nbd nbd 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 m=10 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ ten of the rectifier tails' unit, as in the bias block

* input common mode as the bias block makes it, itail/16 into eight loads
icm vcm 0 {itail/16}
xcm1 vdd c1 0 sky130_fd_pr__res_high_po_5p73 l={load_l}
xcm2 c1 c2 0 sky130_fd_pr__res_high_po_5p73 l={load_l}
xcm3 c2 c3 0 sky130_fd_pr__res_high_po_5p73 l={load_l}
xcm4 c3 c4 0 sky130_fd_pr__res_high_po_5p73 l={load_l}
xcm5 c4 c5 0 sky130_fd_pr__res_high_po_5p73 l={load_l}
xcm6 c5 c6 0 sky130_fd_pr__res_high_po_5p73 l={load_l}
xcm7 c6 c7 0 sky130_fd_pr__res_high_po_5p73 l={load_l}
xcm8 c7 vcm 0 sky130_fd_pr__res_high_po_5p73 l={load_l}

* noiseless differential drive, the drawn stage loaded by a second one
vin inp vcm dc 0 ac 1
vtie inn vcm dc 0
xfirst vdd 0 inp inn t1p t1n isum nbl nbd stage
xnext vdd 0 t1p t1n t2p t2n isum nbl nbd stage

* rectifier current held at the lowest level the fold gives
vsum isum 0 {vdd-0.42}

.noise v(t1p,t1n) vin lin 3 10.6meg 10.8meg

.control
run
setplot noise1
let en_nv = inoise_spectrum[1]*1e9
echo "en_nv = $&en_nv"
.endc
.end
