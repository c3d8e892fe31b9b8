weyr-logamp detector and filter laws for the model
.include @HEADER@
.include @NETLIST@

* the blocks take the chain's own bias voltages, common modes and sum node at rest
vdd vdd 0 {vdd}
vnbd nbd 0 @NBD@
vnbx nbx 0 @NBX@
vinputcm inputcm 0 @INPUT_CM@
vtapcm tapcm 0 @TAP_CM@
vheld held 0 @ISUM@

vdrive drive 0 0

* dc law at the input's and at a tap's common mode
einputp inputp inputcm drive 0 0.5
einputn inputn inputcm drive 0 -0.5
xdetinput vdd 0 inputp inputn inputsum nbd fwr
vinputsum inputsum held 0
etapp tapp tapcm drive 0 0.5
etapn tapn tapcm drive 0 -0.5
xdettap vdd 0 tapp tapn tapsum nbd fwr
vtapsum tapsum held 0

* carrier law, one detector a differential peak
@CARRIER_DETECTORS@

* filter with six idle detectors on its sum node, as in the chain at rest
ifilter filtersum filtertest dc 0 ac 1
vfiltertest filtertest 0 0
vfilterdet filtersum filterdet 0
xidle0 vdd 0 inputcm inputcm filterdet nbd fwr
xidle1 vdd 0 tapcm tapcm filterdet nbd fwr
xidle2 vdd 0 tapcm tapcm filterdet nbd fwr
xidle3 vdd 0 tapcm tapcm filterdet nbd fwr
xidle4 vdd 0 tapcm tapcm filterdet nbd fwr
xidle5 vdd 0 tapcm tapcm filterdet nbd fwr
cfilterwire filtersum 0 150f
xfilter vdd 0 filtersum filterout nbx out_filter
cfilterload filterout 0 10p

.options klu

.control
* detector dc laws
dc vdrive -0.6 0.6 0.0025
let vdet = v(inputp)-v(inputn)
let ninput = vinputsum#branch
let ntap = vtapsum#branch
let count = length(vdet)
let k = 0
while k < count
  let a = vdet[k]
  let b = ninput[k]
  let c = ntap[k]
  echo "point detector_dc $&a $&b $&c"
  let k = k + 1
end

* filter dc law
dc ifilter 0 90u 1u
let itest = vfiltertest#branch
let idet = vfilterdet#branch
let fout = v(filterout)
let count = length(fout)
let k = 0
while k < count
  let a = itest[k]
  let b = idet[k]
  let c = fout[k]
  echo "point filter_dc $&a $&b $&c"
  let k = k + 1
end

* filter small signal
ac dec 20 1k 500meg
let f = frequency
let count = length(f)
let hf = v(filterout)
let k = 0
while k < count
  let a = real(f[k])
  let b = real(hf[k])
  let c = imag(hf[k])
  echo "point filter_ac $&a $&b $&c"
  let k = k + 1
end

* carrier law: settle three periods, then average four
tran 0.5n 654.2056n
@CARRIER_MEASURES@

echo "point end 1"
.endc
.end
