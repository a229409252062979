* STOP case of the pump model
* Park the pump from the start with VOUT at 1.0 V, below its open-circuit
* level, run it from 10 us, park it again from 20 us, and write the waveform
Vin vin 0 0.4
Vstop stop 0 pwl(0 0.4 10u 0.4 10.001u 0 20u 0 20.001u 0.4)
xdut vin vout stop clkout 0 pump
Cload vout 0 1p
Cclkout clkout 0 5f
.ic v(vout)=1.0
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 1n 25u 0 2n
wrdata stop_waveform v(vout) v(clkout) i(vin)
echo "stop case: waveform written"
.endc
.end
