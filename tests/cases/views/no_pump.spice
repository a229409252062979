* Bench without the pump
Vin vin 0 0.4
Cload vout 0 1p
.end
