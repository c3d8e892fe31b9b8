weyr-logamp cell dc transfer under servo bias, loaded by the next stage
vdd vdd 0 {vdd}
ib vdd ibias 10u
xbias vdd 0 ibias nbl nbd nbx vcm bias

* a cell at rest gives the input common mode of cells 2 to 5
xrest vdd 0 vcm vcm restp restn isum nbl nbd stage
ecm cm 0 restp 0 1
vd inp cm dc 0
einv inn cm inp cm -1
xdut vdd 0 inp inn outp outn isum nbl nbd stage
xnext vdd 0 outp outn nextp nextn isum nbl nbd stage
vsum isum 0 {vdd-0.47}

.control
dc vd -0.2 0.2 0.002
let vin = v(inp)-v(inn)
let vout = v(outp)-v(outn)
wrdata cell_dc.txt vin vout
meas dc vlp find vout at=0.2
meas dc vln find vout at=-0.2
let vl_dc = (vlp-vln)/2
echo "vl_dc_v = $&vl_dc"
.endc
.end
