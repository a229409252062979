* Bench with two pumps
Vin vin 0 0.4
xdut vin vout stop clkout 0 pump
xsecond vin vout stop clkout 0 pump
Cload vout 0 1p
.end
