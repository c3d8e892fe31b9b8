bias start-up with vdd ramped from 0 in 1 us and in 100 us
.param tfast=1u tslow=100u

* stages' rectifier current into 20 kohm from the ramped supply, near where the fold holds it

* fast ramp
vddf vddf 0 pwl(0 0 {tfast} {vdd})
ibf vddf ibiasf 10u
xbiasf vddf 0 ibiasf nblf nbdf nbxf vcmf bias
vprobef vddf vddcf 0
vpf inpf vcmf pwl(0 0 200u 0 200.1u 2.5m 300u 2.5m)
vnf innf vcmf pwl(0 0 200u 0 200.1u -2.5m 300u -2.5m)
xcellf vddcf 0 inpf innf outpf outnf sumf nblf nbdf stage
xnextf vddf 0 outpf outnf nextpf nextnf sumf nblf nbdf stage
rsumf vddf sumf 20k

* slow ramp
vdds vdds 0 pwl(0 0 {tslow} {vdd})
ibs vdds ibiass 10u
xbiass vdds 0 ibiass nbls nbds nbxs vcms bias
vprobes vdds vddcs 0
vps inps vcms pwl(0 0 200u 0 200.1u 2.5m 300u 2.5m)
vns inns vcms pwl(0 0 200u 0 200.1u -2.5m 300u -2.5m)
xcells vddcs 0 inps inns outps outns sums nbls nbds stage
xnexts vdds 0 outps outns nextps nextns sums nbls nbds stage
rsums vdds sums 20k

* one detector-tail unit on each nbd, and one resistor unit of r_f
xunitf drainf nbdf 0 0 sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ the tails' unit
vunitf drainf 0 0.8
xunits drains nbds 0 0 sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
vunits drains 0 0.8
vru ru 0 1
xru ru 0 0 sky130_fd_pr__res_high_po_0p69 l=39

.control
save v(outpf) v(outnf) v(outps) v(outns) vprobef#branch vprobes#branch v(nblf) v(nbls) vunitf#branch vunits#branch vru#branch
tran 20n 210u 0 50n
let dvf = v(outpf)-v(outnf)
let dvs = v(outps)-v(outns)
meas tran df0 avg dvf from=195u to=199u
meas tran df1 avg dvf from=205u to=209u
meas tran ds0 avg dvs from=195u to=199u
meas tran ds1 avg dvs from=205u to=209u
let gain_fast = (df1 - df0)/5m
let gain_slow = (ds1 - ds0)/5m
echo "gain_fast = $&gain_fast"
echo "gain_slow = $&gain_slow"
meas tran itf avg vprobef#branch from=195u to=199u
meas tran its avg vprobes#branch from=195u to=199u
let itail_fast_ua = itf*1e6
let itail_slow_ua = its*1e6
echo "itail_fast_ua = $&itail_fast_ua"
echo "itail_slow_ua = $&itail_slow_ua"

* slope reference as v_ref = unit current x 46.8 r_u
meas tran iuf avg vunitf#branch from=195u to=199u
meas tran ius avg vunits#branch from=195u to=199u
meas tran iru avg vru#branch from=195u to=199u
let vref_fast_v = 46.8*iuf/iru
let vref_slow_v = 46.8*ius/iru
echo "vref_fast_v = $&vref_fast_v"
echo "vref_slow_v = $&vref_slow_v"
.endc
.end
