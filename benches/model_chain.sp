weyr-logamp chain at rest for the model
.include @HEADER@
.include @NETLIST@
.include @RSSI@

* built as in law.sp, so that under mismatch its devices draw the same values as in
* the law bench of the same seed
vdd vdd 0 {vdd}
ibias vdd ibias 10u
vsourcep sourcep 0 dc 0 ac 0.5
vsourcen sourcen 0 dc 0 ac -0.5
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

echo "point end 1"
.endc
.end
