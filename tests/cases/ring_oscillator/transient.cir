* Ring oscillator transient at tt 27 C, VIN = 0.4 V
* Run in a folder that holds ring.spice, the netlists of stacked_inverter_tied, stop_nor and ring_oscillator.
.lib cornerMOSlv.lib mos_tt
.include ring.spice
.temp 27
.param vin=0.4 stop_on=3u stop_off=6u edge=1n

* Run the ring, stop it at 3 us and release it at 6 us
Vvin vin 0 {vin}
Vvss vss 0 0
Vstop stop 0 pwl(0 0 {stop_on} 0 {stop_on+edge} {vin} {stop_off} {vin} {stop_off+edge} 0)
xdut stop r1 r3 vin vss ring_oscillator

* Start the first four nodes at alternate rails, as clock_study.build_ring does
.ic v(r1)=0 v(xdut.r2)=0.4 v(r3)=0 v(xdut.r4)=0.4

* Write R1, R3, R5 and STOP every 0.5 ns up to 9 us
.control
set num_threads=1
set rndseed=1
tran 0.5n 9u 0 0.5n
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata waves.txt v(r1) v(r3) v(xdut.r5) v(stop)
echo "done = 1"
.endc
.end
