weyr-logamp cell laws for the model
.include @HEADER@
.include @NETLIST@

* the cell takes the chain's own bias voltages, common mode and sum node at rest
vdd vdd 0 {vdd}
vnbl nbl 0 @NBL@
vnbd nbd 0 @NBD@
vcellcm cellcm 0 @CELL_CM@
vheld held 0 @ISUM@

* the extracted stage needs gmin stepping at every dc point, so the dc law comes from a slow
* ramp up and down; averaging the two cancels the lag
vdrive drive 0 dc 0 pwl(0 -0.3 0.2u -0.3 10.2u 0.3 10.4u 0.3 20.4u -0.3)

* cell under test, loaded by a second stage and that one by a third
ecellp cellpx cellcm drive 0 0.5
ecelln cellnx cellcm drive 0 -0.5
vcellp cellp cellpx dc 0 ac 0.5
vcelln celln cellnx dc 0 ac -0.5
xcell vdd 0 cellp celln cell1p cell1n held nbl nbd stage
xcellnext vdd 0 cell1p cell1n cell2p cell2n held nbl nbd stage
xcellafter vdd 0 cell2p cell2n cell3p cell3n held nbl nbd stage

.options klu

.control
* dc law
tran 10n 20.4u 0 10n
linearize v(cellp) v(celln) v(cell1p) v(cell1n)
let t = time
let vin = v(cellp)-v(celln)
let vout = v(cell1p)-v(cell1n)
let count = length(t)
let k = 0
while k < count
  let a = t[k]
  let b = vin[k]
  let c = vout[k]
  echo "point cell_ramp $&a $&b $&c"
  let k = k + 1
end

* small signal
ac dec 20 1k 500meg
let f = frequency
let hc = v(cell1p)-v(cell1n)
let count = length(f)
let k = 0
while k < count
  let a = real(f[k])
  let b = real(hc[k])
  let c = imag(hc[k])
  echo "point cell_ac $&a $&b $&c"
  let k = k + 1
end
ac lin 1 10.7meg 10.7meg
let hc = v(cell1p)-v(cell1n)
let b = real(hc)
let c = imag(hc)
echo "point cell_carrier $&b $&c"

echo "point end 1"
.endc
.end
