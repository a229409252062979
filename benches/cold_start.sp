* Cold-start bench of the regulated pump

* Set the default supply for runs outside signoff, which sets its own
.param vdd=0.4
.csparam supply_level={vdd}

* Reservoir capacitor and comparator threshold of irolatch/sizes.py
.include $ROOT/build/pump_bench/regulation.spice
.csparam threshold_level={threshold}

* Pump with the 1 pF load and the reservoir, no load current. The probe run
* holds VIN to find the period. The cold-start run then steps VIN from zero
* with every node at zero, as benches/startup.sp does. The deck holds no .ic,
* since ngspice would apply it to the cold-start run too.
Vin vin 0 pwl(0 {vdd} 1 {vdd})
xdut vin vout stop clkout 0 pump
Cload vout 0 1p
Creservoir vout 0 {reservoir}
Cclkout clkout 0 5f

* Compare VOUT with the threshold, ABOVE at VIN when VOUT lies above it
Babove above 0 V = V(vin) * (V(vout) > {threshold})

* Bridge ABOVE and CLKOUT at VIN / 2
* Compare each with the node half_vin, so that a dead VIN reads as unknown,
* which the controller ignores, and the controller runs from VIN alone
Bhalf half_vin 0 V = V(vin) / 2
.model bridge_in adc_bridge(in_low=-1m in_high=1m)
abridge_in [%vd(above half_vin) %vd(clkout half_vin)] [above_digital clkout_digital] bridge_in

* Run the burst controller
* d_cosim matches ports by position, so list them in the order of the Verilog port list
.model controller d_cosim(simulation="$ROOT/build/controller/burst_controller.so")
acontroller [above_digital clkout_digital] [stop_digital] controller

* Drive STOP at VIN from the controller's output, so that an unpowered
* controller drives nothing (second review, S1). Hold STOP for the probe's
* first 2 ns as the other decks do.
.model bridge_out dac_bridge(out_low=0 out_high=1 out_undef=0 t_rise=1n t_fall=1n)
abridge_out [stop_digital] [stop_level] bridge_out
Vhold hold 0 pwl(0 1 1n 1 2n 0)
Bstop stop 0 V = V(vin) * max(V(stop_level), V(hold))

* Tub and well junctions that extraction drops
.include $ROOT/build/pump_bench/junctions.spice

* Solve with ngspice's default sparse solver and shunt every node with 1e15 ohm.
* Keep KLU out of this deck, since it stopped on 'timestep too small' at a
* bootstrap tub 14.3 us into the cold start at ss_0, where the default solver
* and gear with KLU both ran through to the same entry within 0.1 us
.options rshunt=1e15

* Guide the probe's operating point, as benches/startup.sp does. A nodeset
* only seeds the solver, so neither run starts from it.
.nodeset v(xdut.out1)={4*vdd/3} v(xdut.out2)={2*vdd} v(vout)={8*vdd/3}
.nodeset v(xdut.p1)={2*vdd/3} v(xdut.q1)={4*vdd/3} v(xdut.p2)={2*vdd} v(xdut.q2)={4*vdd/3} v(xdut.p3)={2*vdd} v(xdut.q3)={8*vdd/3}
.nodeset v(xdut.xstage1.bn1)={2*vdd/3} v(xdut.xstage1.bn2)={2*vdd/3} v(xdut.xstage1.wp1)={4*vdd/3} v(xdut.xstage1.wp2)={4*vdd/3}
.nodeset v(xdut.xstage2.bn1)={4*vdd/3} v(xdut.xstage2.bn2)={4*vdd/3} v(xdut.xstage2.wp1)={2*vdd} v(xdut.xstage2.wp2)={2*vdd}
.nodeset v(xdut.xstage3.bn1)={2*vdd} v(xdut.xstage3.bn2)={2*vdd} v(xdut.xstage3.wp1)={8*vdd/3} v(xdut.xstage3.wp2)={8*vdd/3}
.nodeset v(xdut.xclock.xdriver.t1)={vdd} v(xdut.xclock.xdriver.t2)=0
.nodeset v(xdut.xclock.xbuffers.xbootstrap_a.t1)={vdd} v(xdut.xclock.xbuffers.xbootstrap_a.t2)=0
.nodeset v(xdut.xclock.xbuffers.xbootstrap_b.t1)={vdd} v(xdut.xclock.xbuffers.xbootstrap_b.t2)=0

* The cold-start run goes on until VOUT first enters the band at 1.14 V and
* the controller has parked the ring once, plus a settling window for the
* peak. It gives up at 1 ms or at its bound of periods, or when the ring has
* not started 20 periods after VIN's step, and prints started = 0 when VOUT
* has not entered the band by then.

.control
set num_threads=1

* Stop on a missing controller library
* d_cosim only prints a message when it cannot load its library and then holds
* STOP low, so quit with exit code 1 before any figure. Keep the path in a setcs
* variable, since ngspice lowers the case of set and fopen lines.
setcs controller_path="$ROOT/build/controller/burst_controller.so"
set silent_fileio
fopen controller_file $controller_path
if $controller_file < 0
  echo cold start bench: no controller library at $controller_path so no figures
  quit 1
end
fclose $controller_file
unset silent_fileio

* Set bench rules in clock periods
let probe_rises = 4
* Give up on a clock slower than half the lowest that the clock rows allow (0.484 MHz)
let slowest_hz = 0.242e6
let probe_bound = (probe_rises + 1) / slowest_hz
let supply = supply_level
let half = supply / 2

* Find the period on CLKOUT, pausing to count its rises. Cap the step at 2 ns,
* under half the period of the fastest clock that the clock rows allow (74.9 MHz)
let chunk = 20n
let pause_at = chunk
let rises = 0
let time_now = 0
stop when time > $&pause_at
tran 0.1n $&probe_bound 0 2n
while rises < probe_rises
  let time_before = time_now
  let points = length(time)
  let time_now = time[points - 1]
  if time_now <= time_before
    echo cold start bench: the run stopped at $&time_now s so no figures
    break
  end
  let clock_high = v(clkout) gt half
  let rises = mean((clock_high[1,points-1] - clock_high[0,points-2]) gt 0) * (points - 1)
  echo cold start bench: at $&time_now s $&rises CLKOUT rises of $&probe_rises
  if rises >= probe_rises
    break
  end
  if time_now >= probe_bound
    echo cold start bench: fewer CLKOUT rises than needed within the bound so no figures
    break
  end
  let chunk = 2 * chunk
  let pause_at = time_now + chunk
  delete all
  stop when time > $&pause_at
  resume
end

set probe_count = "$&rises"
set main_run = 0
if rises >= probe_rises
  meas tran probe_start when v(clkout)=$&half rise=2
  meas tran probe_end when v(clkout)=$&half rise=$&probe_rises
  let probe_period = (probe_end - probe_start) / (probe_rises - 2)
  echo cold start bench: first periods of $&probe_period s

  * Step VIN from zero with every node at zero and STOP left to the controller.
  * Pause every 20 periods of the probe's period
  let step_cap = probe_period / 100
  let chunk = 20 * probe_period
  alter @vin[pwl] = [ 0 0 1n 0 2n $&supply_level ]
  alter @vhold[pwl] = [ 0 0 1 0 ]
  set run_times = ( $&chunk $&probe_period )
  delete all
  let pause_at = chunk
  stop when time > $&pause_at
  tran 0.1n 1m 0 $&step_cap
  set main_run = 1
end

* Set the rules again, since the new run's plot cannot see the probe's vectors
let settle_periods = 5
let stall_periods = 20
let max_periods = 3000
let time_bound = 1e-3
let band_low = 1.14
let supply = supply_level
let half = supply / 2
let rises = 0
let decided = 0
let entered = 0
let parks = 0
let time_now = 0
let period = 1
let chunk = 1
if $main_run = 1
  let chunk = $run_times[1]
  let period = $run_times[2]
  let vout_zero = v(vout)[0]
  let out1_zero = v(xdut.out1)[0]
  let vin_zero = v(vin)[0]
  echo cold start bench: cold-start run from VIN at $&vin_zero V with VOUT at $&vout_zero V and OUT1 at $&out1_zero V
end

while $main_run = 1
  let time_before = time_now
  let points = length(time)
  let count = points - 1
  let time_now = time[count]
  if time_now <= time_before
    echo cold start bench: the run ended at $&time_now s before its figures were decided
    break
  end

  * Find VOUT's entry to the band and STOP's first rise
  let moments = time[1,count]
  let vout_wave = v(vout)
  let stop_wave = v(stop) gt half
  let clock_wave = v(clkout) gt half
  let stop_up = (stop_wave[1,count] - stop_wave[0,count-1]) gt 0
  let clock_up = (clock_wave[1,count] - clock_wave[0,count-1]) gt 0
  let band_up = (vout_wave[1,count] ge band_low) * (vout_wave[0,count-1] lt band_low)
  let rises = floor(mean(clock_up) * count + 0.5)
  let parks = floor(mean(stop_up) * count + 0.5)
  let entered = vecmax(band_up)
  let vout_now = vout_wave[count]
  let stop_high = stop_wave[count]
  echo cold start bench: at $&time_now s VOUT $&vout_now V after $&rises CLKOUT rises and $&parks parks

  * Decide once the first park has lasted the settling window or ended
  let pause_at = time_now + chunk
  if parks >= 1
    let park_first = vecmin(moments + 1e3 * (1 - stop_up))
    let settled = time_now ge (park_first + settle_periods * period - period / 1000)
    if entered = 0
      echo cold start bench: STOP rose before VOUT entered the band
      let decided = 1
      break
    end
    if settled + (1 - stop_high) > 0
      let decided = 1
      break
    end
    let pause_at = park_first + settle_periods * period
  end

  * Judge the bounds, and a ring that has not run in 20 periods of the probe's
  if rises < 2
    if time_now >= stall_periods * period - period / 1000
      echo cold start bench: fewer than 2 CLKOUT rises within $&stall_periods periods of VIN's step
      let decided = 1
      break
    end
  end
  if rises >= max_periods
    echo cold start bench: $&rises CLKOUT rises reached the bound of $&max_periods
    let decided = 1
    break
  end
  if time_now >= time_bound - period / 1000
    echo cold start bench: the run reached 1 ms
    let decided = 1
    break
  end
  if pause_at > time_bound
    let pause_at = time_bound
  end
  delete all
  stop when time > $&pause_at
  if parks = 0
    stop when v(stop) > $&half
  end
  resume
end

* Print the figures that the run decided
if decided = 1
  if entered = 1
    let entry = vecmin(moments + 1e3 * (1 - band_up))
    let band_us = 1e6 * entry
    let peak_v = vecmax(vout_wave - 10 * (time lt entry))
    echo "started = 1"
    echo "band_us = $&band_us"
    echo "peak_v = $&peak_v"
  else
    let vout_top = vecmax(vout_wave)
    echo cold start bench: VOUT reached only $&vout_top V
    echo "started = 0"
  end
  if rises >= 2
    meas tran clock_first when v(clkout)=$&half rise=1
    meas tran clock_last when v(clkout)=$&half rise=$&rises
    let fclk_mhz = 1e-6 * (rises - 1) / (clock_last - clock_first)
    echo "fclk_mhz = $&fclk_mhz"
  end
end

* Count the periods simulated, for doc/runtime.rst
let periods = $probe_count + rises
echo "periods = $&periods"

* Save the waveform for irolatch.regulation_plot
* The file lands in ngspice's working directory, the run folder. Unset both
* layout variables, so that every vector keeps its own time column.
if $main_run = 1
  unset wr_singlescale
  unset wr_vecnames
  wrdata cold_start_waveform v(vout) v(stop) v(clkout)
end
.endc
.end
