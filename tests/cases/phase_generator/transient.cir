* Phase generator transient at tt 27 C, VIN = 0.4 V
* Run in a folder that holds phase_generator.spice, written by phase_generator.netlist().
.lib cornerMOSlv.lib mos_tt
.include phase_generator.spice
.temp 27
.param vin=0.4 period=200n edge=1n

* Drive GN from 0 to 2 VIN and GP from -VIN to VIN in phase, first rising edge at 100 ns
Vvin vin 0 {vin}
Vvss vss 0 0
Vgn gn 0 pulse(0 {2*vin} {period/2} {edge} {edge} {period/2-edge} {period})
Vgp gp 0 pulse({-vin} {vin} {period/2} {edge} {edge} {period/2-edge} {period})
Ca a 0 5f
Cb b 0 5f
xdut gn gp a b vin vss phase_generator

* Measure the fifth period, GN high from 900 ns to 1000 ns and low from 1000 ns to 1100 ns.
* Read each level from 20 ns after its edge, past the slower path's delay.
.control
set num_threads=1
set rndseed=1
tran 0.1n 1.1u
meas tran a_high min v(a) from=920n to=1000n
meas tran b_low max v(b) from=920n to=1000n
meas tran a_low max v(a) from=1020n to=1100n
meas tran b_high min v(b) from=1020n to=1100n
meas tran a_rise_delay trig v(gn) val=0.4 rise=5 targ v(a) val=0.2 rise=5
meas tran b_fall_delay trig v(gn) val=0.4 rise=5 targ v(b) val=0.2 fall=5
meas tran a_fall_delay trig v(gn) val=0.4 fall=5 targ v(a) val=0.2 fall=5
meas tran b_rise_delay trig v(gn) val=0.4 fall=5 targ v(b) val=0.2 rise=5
.endc
.end
