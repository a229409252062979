* Start-up bench of the pump

* Set the default supply for runs outside signoff, which sets its own
.param vdd=0.4
.csparam supply_level={vdd}

* Pump with no load but 1 pF. The probe run holds VIN and lets STOP fall after
* 2 ns, to find the period. The start-up run then steps VIN from zero with STOP
* at VSS and goes on until the output settles, so that one run gives the final
* value and the 90% crossing. The deck holds no .ic, since ngspice would apply
* it to the start-up run too.
Vin vin 0 pwl(0 {vdd} 1 {vdd})
Vstop stop 0 pwl(0 {vdd} 1n {vdd} 2n 0)
xdut vin vout stop clkout 0 pump
Cload vout 0 1p
Cclkout clkout 0 5f

* Tub and well junctions that extraction drops
.include $ROOT/build/pump_bench/junctions.spice

* Solve with KLU, which gave the same figures in half the time of the default
* solver on the extracted pump at ss_0. Shunt every node with 1e15 ohm, since KLU
* found a singular matrix at nodes with no DC path in a Monte Carlo sample
* (612230016 of seed 20261223 at ss_0), and the shunt moved pin_uw by 2 ppm
.options klu rshunt=1e15

* Guide the probe's operating point at ss 0 C, which diverges from a blind
* start. A nodeset only seeds the solver, so neither run starts from it.
.nodeset v(xdut.out1)={4*vdd/3} v(xdut.out2)={2*vdd} v(vout)={8*vdd/3}
.nodeset v(xdut.p1)={2*vdd/3} v(xdut.q1)={4*vdd/3} v(xdut.p2)={2*vdd} v(xdut.q2)={4*vdd/3} v(xdut.p3)={2*vdd} v(xdut.q3)={8*vdd/3}
.nodeset v(xdut.xstage1.bn1)={2*vdd/3} v(xdut.xstage1.bn2)={2*vdd/3} v(xdut.xstage1.wp1)={4*vdd/3} v(xdut.xstage1.wp2)={4*vdd/3}
.nodeset v(xdut.xstage2.bn1)={4*vdd/3} v(xdut.xstage2.bn2)={4*vdd/3} v(xdut.xstage2.wp1)={2*vdd} v(xdut.xstage2.wp2)={2*vdd}
.nodeset v(xdut.xstage3.bn1)={2*vdd} v(xdut.xstage3.bn2)={2*vdd} v(xdut.xstage3.wp1)={8*vdd/3} v(xdut.xstage3.wp2)={8*vdd/3}
.nodeset v(xdut.xclock.xdriver.t1)={vdd} v(xdut.xclock.xdriver.t2)=0
.nodeset v(xdut.xclock.xbuffers.xbootstrap_a.t1)={vdd} v(xdut.xclock.xbuffers.xbootstrap_a.t2)=0
.nodeset v(xdut.xclock.xbuffers.xbootstrap_b.t1)={vdd} v(xdut.xclock.xbuffers.xbootstrap_b.t2)=0

.control
set num_threads=1

* Set bench rules in clock periods
* Judge a drift of 1 mV per 10 periods over windows of 5, which decides it sooner
let drift_periods = 5
let drift_limit = 0.5e-3
let probe_rises = 4
let start_time_bound = 1e-3
* Give up on a clock slower than a tenth of the lowest that the clock rows allow
* at 0.40 V (0.484 MHz), so that the start-up at 0.30 V still finds its period
let slowest_hz = 0.0484e6
let probe_bound = (probe_rises + 1) / slowest_hz
let supply = supply_level
let threshold = supply / 2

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
    echo startup bench: the run stopped at $&time_now s, so no figures
    break
  end
  let above = v(clkout) gt threshold
  let rises = mean((above[1,points-1] - above[0,points-2]) gt 0) * (points - 1)
  echo startup bench: at $&time_now s $&rises CLKOUT rises of $&probe_rises
  if rises >= probe_rises
    break
  end
  if time_now >= probe_bound
    echo startup bench: fewer CLKOUT rises than needed within the bound so no figures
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
  meas tran probe_start when v(clkout)=$&threshold rise=2
  meas tran probe_end when v(clkout)=$&threshold rise=$&probe_rises
  let probe_period = (probe_end - probe_start) / (probe_rises - 2)
  echo startup bench: first periods of $&probe_period s

  * Step VIN from zero with STOP at VSS, no initial condition, kick or precharge.
  * Bound the run by 1 ms and 1000 periods, which at ss_0 reach past 330 us, and
  * pause every drift window to compare the last two windows of whole periods
  let step_cap = probe_period / 100
  let chunk = drift_periods * probe_period
  alter @vin[pwl] = [ 0 0 1n 0 2n $&supply_level ]
  alter @vstop[pwl] = [ 0 0 1 0 ]
  set run_times = ( $&chunk $&probe_period )
  delete all
  let pause_at = chunk
  stop when time > $&pause_at
  tran 0.1n $&start_time_bound 0 $&step_cap
  * Set the rules again, since the new run's plot cannot see the first run's vectors
  set main_run = 1
  let drift_periods = 5
  let drift_limit = 0.5e-3
  let supply = supply_level
  let threshold = supply / 2
  let start_level = 3 * supply
  let settle_bound = 330e-6
  let start_periods = 500
  let start_time_bound = 1e-3
  let max_periods = 1000
  let chunk = $run_times[1]
  let rises = 0
  let vout_zero = v(vout)[0]
  let out1_zero = v(xdut.out1)[0]
  echo startup bench: start-up run from VOUT $&vout_zero V and OUT1 $&out1_zero V
  let final_decided = 0
  let settle_decided = 0
  let start_decided = 0
  let time_now = 0
  let first_pass = 1
  while time_now < start_time_bound
    if first_pass = 0
      let pause_at = time_now + chunk
      delete all
      stop when time > $&pause_at
      resume
    end
    let first_pass = 0
    let time_before = time_now
    let points = length(time)
    let time_now = time[points - 1]
    if time_now <= time_before
      echo startup bench: the start-up run ended at $&time_now s before every figure was decided
      break
    end
    let above = v(clkout) gt threshold
    let rises = mean((above[1,points-1] - above[0,points-2]) gt 0) * (points - 1)
    meas tran vout_top max v(vout) from=0 to=$&time_now

    * Compare the last two windows of whole periods
    let windows = 0
    if rises >= 2 * drift_periods + 1
      let windows = 1
      let last_rise = rises
      let middle_rise = rises - drift_periods
      let first_rise = rises - 2 * drift_periods
      meas tran window_end when v(clkout)=$&threshold rise=$&last_rise
      meas tran window_middle when v(clkout)=$&threshold rise=$&middle_rise
      meas tran window_start when v(clkout)=$&threshold rise=$&first_rise
      meas tran mean_before avg v(vout) from=$&window_start to=$&window_middle
      meas tran mean_after avg v(vout) from=$&window_middle to=$&window_end
      let drift = mean_after - mean_before
      echo startup bench: $&rises periods, VOUT $&mean_after V, drift $&drift V over $&drift_periods periods
      if final_decided = 0
        if abs(drift) < drift_limit
          let final_vout = mean_after
          let final_decided = 1
          echo startup bench: final value $&final_vout V
        end
      end
    end

    * Decide started at 3 VIN, or at the earlier of 500 periods and 1 ms
    if start_decided = 0
      if vout_top >= start_level
        meas tran start_at when v(vout)=$&start_level rise=1
        let start_us = 1e6 * start_at
        let started = 0
        if start_at <= start_time_bound
          let started = 1
          if rises >= start_periods
            meas tran period_limit when v(clkout)=$&threshold rise=$&start_periods
            if start_at > period_limit
              let started = 0
            end
          end
        end
        let start_decided = 1
        echo startup bench: VOUT reached $&start_level V at $&start_us us
      else
        if rises >= start_periods
          let started = 0
          let start_decided = 1
          echo startup bench: VOUT below $&start_level V after $&start_periods periods
        end
        if time_now >= start_time_bound
          let started = 0
          let start_decided = 1
          echo startup bench: VOUT below $&start_level V after 1 ms
        end
        * Decide a stall early. Once settled, VOUT rises by less than the drift
        * limit a window, so it cannot reach 3 VIN in the periods left
        if start_decided = 0
          if final_decided = 1
            let reach = final_vout + drift_limit * (start_periods - rises) / drift_periods
            if reach < start_level
              let started = 0
              let start_decided = 1
              echo startup bench: VOUT settled at $&final_vout V, below $&start_level V
            end
          end
        end
      end
    end

    * Decide settle_us at the 90% crossing of the final value
    if settle_decided = 0
      if final_decided = 1
        let settle_level = 0.9 * final_vout
        meas tran settle_at when v(vout)=$&settle_level rise=1
        let settle_us = 1e6 * settle_at
        let settle_decided = 1
        echo startup bench: VOUT reached $&settle_level V at $&settle_us us
      else
        * Decide a crossing beyond 330 us. A rising output's window mean is a
        * lower bound of its final value, so VOUT below 90% of it up to 330 us
        * has not crossed, and the figure prints as the bound
        if time_now > settle_bound
          if windows = 1
            if drift > 0
              meas tran vout_early max v(vout) from=0 to=$&settle_bound
              if vout_early < 0.9 * mean_after
                let settle_us = 1e6 * settle_bound
                let settle_decided = 1
                echo startup bench: VOUT below 90% of $&mean_after V up to 330 us, so settle_us is the bound
              end
            end
          end
        end
      end
    end
    if start_decided = 1
      if settle_decided = 1
        break
      end
    end
    if rises >= max_periods
      echo startup bench: $&max_periods periods without every figure decided
      break
    end
    echo startup bench: at $&time_now s, $&rises periods, VOUT up to $&vout_top V
  end
  if final_decided = 1
    echo "final_v = $&final_vout"
  end
  if start_decided = 1
    echo "started = $&started"
    if started = 1
      echo "start_us = $&start_us"
    end
  end
  if settle_decided = 1
    echo "settle_us = $&settle_us"
  end
  if rises >= 2
    meas tran clock_first when v(clkout)=$&threshold rise=1
    meas tran clock_last when v(clkout)=$&threshold rise=$&rises
    let fclk_mhz = 1e-6 * (rises - 1) / (clock_last - clock_first)
    echo "fclk_mhz = $&fclk_mhz"
  end
end

* Count the periods simulated, for doc/runtime.rst
let periods = $probe_count
if $main_run = 1
  let periods = $probe_count + rises
end
echo "periods = $&periods"
.endc
.end
