weyr-logamp chain at rest for the model
.include @HEADER@
.include @NETLIST@
.include @RSSI@

* built as in law.sp, so that under mismatch its devices draw the same values as in
* the law bench of the same seed; the rssi netlist is ip/rssi.spice with 0 v sources in each
* detector's iout and at det0's and cell 1's inputs, which draw no mismatch
vdd vdd 0 {vdd}
ibias vdd ibias 10u
vsourcep sourcep 0 dc 0 ac 0.5 sin(0 0 10.7meg)
vsourcen sourcen 0 dc 0 ac -0.5 sin(0 0 10.7meg)
rsourcep sourcep inp 500
rsourcen sourcen inn 500
xdut vdd 0 inp inn ibias out rssi
cload out 0 10p

* sparse 1.3 throughout, because klu breaks .noise
.options sparse

.control
* at rest; echo keeps six digits, so offsets are printed as differences
op
foreach tap 0 1 2 3 4 5
  let offset = v(xdut.t{$tap}p)-v(xdut.t{$tap}n)
  let common = (v(xdut.t{$tap}p)+v(xdut.t{$tap}n))/2
  echo "point rest $tap $&offset $&common"
end
let isum = v(xdut.isum)
let vout = v(out)
echo "point rest_sum $&isum $&vout"
let nbl = v(xdut.nbl)
let nbd = v(xdut.nbd)
let nbx = v(xdut.nbx)
echo "point rest_bias $&nbl $&nbd $&nbx"
foreach detector 0 1 2 3 4 5
  let current = i(v.xdut.vsense{$detector})
  echo "point sense_rest $detector $&current"
end

* source emf to each tap
ac dec 20 1k 500meg
let f = frequency
let count = length(f)
foreach tap 0 1 2 3 4 5
  let h = v(xdut.t{$tap}p)-v(xdut.t{$tap}n)
  let k = 0
  while k < count
    let a = real(f[k])
    let b = real(h[k])
    let c = imag(h[k])
    echo "point chain_ac $tap $&a $&b $&c"
    let k = k + 1
  end
end

* noise at each tap; the counter lives in the constants, which every plot sees
setplot const
let plotno = 1
foreach tap 0 1 2 3 4 5
  noise v(xdut.t{$tap}p,xdut.t{$tap}n) vsourcep dec 20 10k 500meg
  setplot noise$&plotno
  let f = frequency
  let s = onoise_spectrum
  let count = length(f)
  let k = 0
  while k < count
    let a = real(f[k])
    let b = s[k]
    echo "point noise $tap $&a $&b"
    let k = k + 1
  end
  setplot const
  let plotno = plotno + 2
end

* cell 1 at 2 mv rms, where t1 is linear and t5 limited; four whole periods before 0.65 us.
* each side swings 1.414 mv peak, so the difference between them is 2 mv rms
alter @vsourcep[sin] = [ 0 1.414214m 10.7meg ]
alter @vsourcen[sin] = [ 0 -1.414214m 10.7meg ]
tran 1n 0.65u 0.27u
let t0 = v(xdut.t0p)-v(xdut.t0n)
let t1 = v(xdut.t1p)-v(xdut.t1n)
let t5 = v(xdut.t5p)-v(xdut.t5n)
let count = length(time)
let k = 0
while k < count
  let a = time[k]
  let b = t0[k]
  let c = t1[k]
  let d = t5[k]
  echo "point small $&a $&b $&c $&d"
  let k = k + 1
end
echo "point small_level 0.002"

* every tap limited at dc, from 0.3 v across det0's and cell 1's inputs, in both polarities
foreach polarity 1 -1
  let drive = 0.15*$polarity
  alter v.xdut.vdrivep dc = $&drive
  let drive = -0.15*$polarity
  alter v.xdut.vdriven dc = $&drive
  op
  let t0 = v(xdut.t0pdrive)-v(xdut.t0ndrive)
  let t1 = v(xdut.t1p)-v(xdut.t1n)
  let t2 = v(xdut.t2p)-v(xdut.t2n)
  let t3 = v(xdut.t3p)-v(xdut.t3n)
  let t4 = v(xdut.t4p)-v(xdut.t4n)
  let t5 = v(xdut.t5p)-v(xdut.t5n)
  echo "point limited_taps $polarity $&t0 $&t1 $&t2 $&t3 $&t4 $&t5"
  foreach detector 0 1 2 3 4 5
    let current = i(v.xdut.vsense{$detector})
    echo "point limited $polarity $detector $&current"
  end
end

echo "point end 1"
.endc
.end
