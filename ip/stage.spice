.subckt stage vdd vss inp inn outp outn iout nbl nbd
xcell vdd vss inp inn outp outn nbl lim_cell
xdetector vdd vss outp outn iout nbd fwr

* wire loads, estimated
cwirep outp vss 20f
cwiren outn vss 20f
.ends
