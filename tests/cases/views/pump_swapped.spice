* Pump with VIN and VOUT swapped
Vin vin 0 0.4
xdut vout vin stop clkout 0 pump
Cload vout 0 1p
.end
