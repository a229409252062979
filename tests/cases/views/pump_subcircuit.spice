* Bench that defines an empty pump, as xschem writes one without spice_primitive
Vin vin 0 0.4
xdut vin vout stop clkout 0 pump
.subckt pump VIN VOUT STOP CLKOUT VSS
.ends
.end
