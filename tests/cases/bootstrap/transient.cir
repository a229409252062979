* Bootstrap cell transient at tt 27 C, VIN = 0.4 V
* Run in a folder that holds bootstrap.spice, written by bootstrap.netlist().
.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.include bootstrap.spice
.temp 27
.param vin=0.4 period=1u edge=10n

* Drive ideal complementary inputs, first rising edge of IN at 0.5 us
Vvin vin 0 {vin}
Vvss vss 0 0
Vin in 0 pulse(0 {vin} {period/2} {edge} {edge} {period/2-edge} {period})
Vinb inb 0 pulse({vin} 0 {period/2} {edge} {edge} {period/2-edge} {period})
Cout out 0 20f
Coutb outb 0 20f
xdut in inb out outb vin vss bootstrap

* Measure the last of ten periods, IN high from 9.51 us to 10.0 us and low from 10.01 us to 10.5 us
.control
set num_threads=1
set rndseed=1
tran 1n 10.5u
meas tran out_high avg v(out) from=9.75u to=9.99u
meas tran out_low avg v(out) from=10.25u to=10.49u
meas tran outb_high avg v(outb) from=9.75u to=9.99u
meas tran outb_low avg v(outb) from=10.25u to=10.49u
.endc
.end
