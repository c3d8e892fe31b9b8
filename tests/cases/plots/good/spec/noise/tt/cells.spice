* The cells of bench law
* stage, extracted by Magic
.subckt stage vdd vss inp inn outp outn iout nbl nbd
.ends
