* Bench that runs the pump and prints nothing
Vin vin 0 0.4
Vstop stop 0 pwl(0 0.4 1n 0.4 2n 0)
xdut vin vout stop clkout 0 pump
Cload vout 0 1p
Cclkout clkout 0 5f
.control
set num_threads=1
tran 1n 2u 0 2n
.endc
.end
