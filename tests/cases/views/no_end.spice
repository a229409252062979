* Bench cut off before its .end card
Vin vin 0 0.4
xdut vin vout stop clkout 0 pump
.control
set num_threads=1
