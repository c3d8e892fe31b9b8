out_filter ac: poles, ripple and settling with six idle fwr on isum

vdd vdd 0 {vdd}
vss vss 0 0

ibias vdd ibias 10u
xbias vdd vss ibias nbl nbd nbx vcmb bias

.param cm={vdd-0.23}
vcm cm vss {cm}
x0 vdd vss cm cm isum nbd fwr
x1 vdd vss cm cm isum nbd fwr
x2 vdd vss cm cm isum nbd fwr
x3 vdd vss cm cm isum nbd fwr
x4 vdd vss cm cm isum nbd fwr
x5 vdd vss cm cm isum nbd fwr
cwire isum vss 100f

* test current, sinking from isum like the detectors: 4.6 uA a detector
isig isum vss dc 0 ac 1 pwl(0 0 0.2u 0 0.21u 15.2u 2.2u 15.2u 2.21u 0)

xdut vdd vss isum out nbx out_filter
cload out vss 10p

.control
op
let out_dc = v(out)
set out_base = "$&out_dc"
ac dec 40 10k 100meg
let z = abs(v(out))
let z0 = z[0]
let z3 = z0/sqrt(2)
meas ac f3db when z=z3
let ph = 180/pi*cph(v(out))
meas ac f90 when ph=-90
let f3db_mhz = f3db/1e6
let f90_mhz = f90/1e6
echo "f3db_mhz = $&f3db_mhz"
echo "f90_mhz = $&f90_mhz"
meas ac z21 find z at=21.4meg
let ripple_mv = 2*4.6e-6*z21*1e3
echo "ripple_mv = $&ripple_mv"

* step of 3.3 detectors (40 dB at 12.7 dB a tap), up at 0.2 us and down at 2.2 us
tran 2n 4.2u
let vo = v(out)
meas tran vhigh avg vo from=2.0u to=2.2u
meas tran vlow avg vo from=4.0u to=4.2u
let band = 0.006
let up_hi = vhigh+band
let up_lo = vhigh-band
let dn_hi = vlow+band
meas tran tup when vo=up_lo rise=last from=0.2u to=2.2u
meas tran tdn when vo=dn_hi fall=last from=2.2u to=4.2u
meas tran vpeak max vo from=0.2u to=2.2u
let settle_up_us = (tup-0.2e-6)*1e6
let settle_dn_us = (tdn-2.2e-6)*1e6
let overshoot_mv = (vpeak-vhigh)*1e3
echo "settle_up_us = $&settle_up_us"
echo "settle_dn_us = $&settle_dn_us"
echo "overshoot_mv = $&overshoot_mv"
.endc
.end
