* Bench with a garbled line
Vin vin 0 0.4
xdut vin vout stop clkout 0 pump
}{ 0.4 @@
.end
