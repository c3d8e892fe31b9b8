weyr-logamp cell under a carrier for the model
.include @HEADER@
.include @NETLIST@

* the cell takes the chain's own bias voltages, common mode and sum node at rest
vdd vdd 0 {vdd}
vnbl nbl 0 @NBL@
vnbd nbd 0 @NBD@
vcellcm cellcm 0 @CELL_CM@
vheld held 0 @ISUM@

* carrier steps of @HOLD@ s each, from none through the linear cell to deep limiting
venvelope envelope 0 pwl(@ENVELOPE@)
bdrive drive 0 v = v(envelope) * sin(2 * pi * 10.7meg * time)

* cell under test, loaded by a second stage as in the chain, and that one by a third
ecellp cellp cellcm drive 0 0.5
ecelln celln cellcm drive 0 -0.5
xcell vdd 0 cellp celln cell1p cell1n cellsum nbl nbd stage
vcellsum cellsum held 0
xcellnext vdd 0 cell1p cell1n cell2p cell2n held nbl nbd stage
xcellafter vdd 0 cell2p cell2n cell3p cell3n held nbl nbd stage

.options klu

.control
tran 1n @STOP@ 0 1n
linearize v(cellp) v(celln) v(cell1p) v(cell1n) vcellsum#branch
let t = time
let vin = v(cellp)-v(celln)
let vout = v(cell1p)-v(cell1n)
let isense = vcellsum#branch
let count = length(t)
let k = 0
while k < count
  let a = t[k]
  let b = vin[k]
  let c = vout[k]
  let d = isense[k]
  echo "point cell_tone $&a $&b $&c $&d"
  let k = k + 1
end
echo "point end 1"
.endc
.end
