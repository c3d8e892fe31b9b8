bias start-up with vdd ramped from 0 in 1 us and in 100 us
.param tfast=1u tslow=100u

* fast ramp
vddf vddf 0 pwl(0 0 {tfast} {vdd})
ibf vddf ibiasf 10u
xbiasf vddf 0 ibiasf nblf nbdf nbxf vcmf bias
vprobef vddf vddcf 0
vpf inpf vcmf pwl(0 0 200u 0 200.1u 2.5m 300u 2.5m)
vnf innf vcmf pwl(0 0 200u 0 200.1u -2.5m 300u -2.5m)
xcellf vddcf 0 inpf innf outpf outnf nblf lim_cell
xnextf vddf 0 outpf outnf nextpf nextnf nblf lim_cell

* slow ramp
vdds vdds 0 pwl(0 0 {tslow} {vdd})
ibs vdds ibiass 10u
xbiass vdds 0 ibiass nbls nbds nbxs vcms bias
vprobes vdds vddcs 0
vps inps vcms pwl(0 0 200u 0 200.1u 2.5m 300u 2.5m)
vns inns vcms pwl(0 0 200u 0 200.1u -2.5m 300u -2.5m)
xcells vddcs 0 inps inns outps outns nbls lim_cell
xnexts vdds 0 outps outns nextps nextns nbls lim_cell

.control
save v(outpf) v(outnf) v(outps) v(outns) vprobef#branch vprobes#branch v(nblf) v(nbls)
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
.endc
.end
