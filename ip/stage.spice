.subckt stage vdd vss inp inn outp outn iout nbl nbd
xcell vdd vss inp inn outp outn nbl lim_cell
xdetector vdd vss outp outn iout nbd fwr
.ends
