test deck
xdut vdd 0 inp inn ibias out rssi
.end
