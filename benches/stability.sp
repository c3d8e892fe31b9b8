weyr-logamp step response of every local loop
.param cm={vdd-0.28}

vdd vdd 0 {vdd}

* bias from a bench diode, 1 uA a unit
ib vdd nb 10u
xmb nb nb 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 m=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
vcm cm 0 {cm}

* fold regulation, six idle detectors on the summing node
xd0 vdd 0 cm cm isum nb fwr
xd1 vdd 0 cm cm isum nb fwr
xd2 vdd 0 cm cm isum nb fwr
xd3 vdd 0 cm cm isum nb fwr
xd4 vdd 0 cm cm isum nb fwr
xd5 vdd 0 cm cm isum nb fwr
xfilter vdd 0 isum out nb out_filter
cload out 0 10p
ifold isum 0 pulse(0 0.5u 1u 10n 10n 1)

* servo ota loads, output held near the bleed gate's level
xservo vdd 0 cm cm servoout nb bias_ota
vservoout servoout 0 0.7
iservo 0 xservo.d1 pulse(0 10n 1u 10n 10n 1)

* offset loop ota loads, integrator held
xota vdd 0 cm cm vint nb offset_ota
vint vint 0 {vdd-0.6}
iota 0 xota.d1 pulse(0 5n 1u 10n 10n 1)

* correction reference, its pair balanced and its drains at a cell's output level
xcorr vdd 0 balance corp corn nb offset_corr
ebalance balance 0 xcorr.r 0 1
vcorp cell corp 0
vcorn cell corn 0
vcell cell 0 {vdd-0.23}
ireference 0 xcorr.r pulse(0 10n 1u 10n 10n 1)

* whole blocks, so that the netlist carries their parts
ibwhole vdd ibwhole 10u
xbiaswhole vdd 0 ibwhole nblwhole nbdwhole nbxwhole vcmwhole bias
xloopwhole vdd 0 cm cm cell cell nb offset_loop

.control
save v(xfilter.gp) v(xservo.g1) v(xota.g) v(xcorr.rg)
tran 1n 5u 0 2n
wrdata loop1.dat v(xfilter.gp)
wrdata loop2.dat v(xservo.g1)
wrdata loop3.dat v(xota.g)
wrdata loop4.dat v(xcorr.rg)
echo "point loop 1 1e-6"
echo "point until 1 5e-6"
echo "point loop 2 1e-6"
echo "point until 2 5e-6"
echo "point loop 3 1e-6"
echo "point until 3 5e-6"
echo "point loop 4 1e-6"
echo "point until 4 5e-6"
.endc
.end
