* Load bench of the pump

* Set the default supply for runs outside signoff, which sets its own
.param vdd=0.4
.csparam supply_level={vdd}

* Set the default load of the specification's row. A row's at = {iload = ...}
* overrides it, since the last .param wins
.param iload=100n
.csparam load_level={iload}

* Pump with the load current and 1 pF. STOP holds the ring for the first nanoseconds and
* then falls to VSS, since a ring released from its balanced operating point
* takes microseconds of numerical noise to start
Vin vin 0 {vdd}
Vstop stop 0 pwl(0 {vdd} 1n {vdd} 2n 0)
xdut vin vout stop clkout 0 pump
Cload vout 0 1p
Iload vout 0 {iload}
Cclkout clkout 0 5f

* Tub and well junctions that extraction drops
.include $ROOT/build/pump_bench/junctions.spice

* Solve with KLU, which gave the same figures in half the time of the default
* solver on the extracted pump at ss_0. Shunt every node with 1e15 ohm, since KLU
* found a singular matrix at nodes with no DC path in a Monte Carlo sample
* (612230016 of seed 20261223 at ss_0), and the shunt moved pin_uw by 2 ppm
.options klu rshunt=1e15

* Start VOUT near 0.9 V below the 1.00 V row, so a pump that does not pump
* cannot pass. Start the stage nodes at three quarters of their ideal levels,
* near where the loaded pump settles, but none above VOUT's start. Starting every
* node at 27/32 of two thirds took 5 to 20 more periods to the same figures
.param start=0.84375
.param inner=0.75
.ic v(vout)={start*2*4*vdd/3} v(xdut.q3)={start*2*4*vdd/3} v(xdut.xstage3.wp1)={start*2*4*vdd/3} v(xdut.xstage3.wp2)={start*2*4*vdd/3}
.ic v(xdut.out1)={inner*2*vdd} v(xdut.out2)={inner*3*vdd}
.ic v(xdut.p1)={inner*vdd} v(xdut.q1)={inner*2*vdd} v(xdut.p2)={inner*3*vdd} v(xdut.q2)={inner*2*vdd} v(xdut.p3)={inner*3*vdd}
.ic v(xdut.xstage1.bn1)={inner*vdd} v(xdut.xstage1.bn2)={inner*vdd} v(xdut.xstage1.wp1)={inner*2*vdd} v(xdut.xstage1.wp2)={inner*2*vdd}
.ic v(xdut.xstage2.bn1)={inner*2*vdd} v(xdut.xstage2.bn2)={inner*2*vdd} v(xdut.xstage2.wp1)={inner*3*vdd} v(xdut.xstage2.wp2)={inner*3*vdd}
.ic v(xdut.xstage3.bn1)={inner*3*vdd} v(xdut.xstage3.bn2)={inner*3*vdd}

* Start the bootstrap capacitor tops at their precharge levels, since T2 has no DC path
.ic v(xdut.xclock.xdriver.t1)={vdd} v(xdut.xclock.xdriver.t2)=0
.ic v(xdut.xclock.xbuffers.xbootstrap_a.t1)={vdd} v(xdut.xclock.xbuffers.xbootstrap_a.t2)=0
.ic v(xdut.xclock.xbuffers.xbootstrap_b.t1)={vdd} v(xdut.xclock.xbuffers.xbootstrap_b.t2)=0

.control
set num_threads=1

* Set bench rules in clock periods
let max_periods = 300
* Judge a drift of 1 mV per 10 periods over windows of 5, which decides it sooner
let drift_periods = 5
let drift_limit = 0.5e-3
* Decide a failed run once VOUT sits below the load row and falls over a whole window
let fail_level = 1.00
let load_current = load_level
let probe_rises = 4
* Give up on a clock slower than half the lowest that the clock rows allow (0.484 MHz)
let slowest_hz = 0.242e6
let probe_bound = (probe_rises + 1) / slowest_hz
let supply = supply_level
let threshold = supply / 2

* Find the period on CLKOUT, pausing to count its rises. Cap the step at 2 ns,
* under half the period of the fastest clock that the clock rows allow (74.9 MHz),
* since a finer cap made this probe a third of the run at ss_0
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
    echo load bench: the run stopped at $&time_now s, so no figures
    break
  end
  let above = v(clkout) gt threshold
  let rises = mean((above[1,points-1] - above[0,points-2]) gt 0) * (points - 1)
  echo load bench: at $&time_now s $&rises CLKOUT rises of $&probe_rises
  if rises >= probe_rises
    break
  end
  if time_now >= probe_bound
    echo load bench: fewer CLKOUT rises than needed within the bound so no figures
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
let settled = 0
if rises >= probe_rises
  meas tran probe_start when v(clkout)=$&threshold rise=2
  meas tran probe_end when v(clkout)=$&threshold rise=$&probe_rises
  let probe_period = (probe_end - probe_start) / (probe_rises - 2)
  echo load bench: first periods of $&probe_period s

  * Rerun from the start with the step capped at a 100th of the period, pausing every
  * drift window to compare the last two windows of whole periods
  let run_bound = 1.2 * (max_periods + 2) * probe_period
  let chunk = drift_periods * probe_period
  let step_cap = probe_period / 100
  let pause_at = chunk
  let time_now = 0
  set run_times = ( $&run_bound $&chunk $&step_cap )
  delete all
  stop when time > $&pause_at
  tran 0.1n $&run_bound 0 $&step_cap
  * Set the rules again, since the new run's plot cannot see the first run's vectors
  set main_run = 1
  let rises = 0
  let max_periods = 300
  let drift_periods = 5
  let drift_limit = 0.5e-3
  let fail_level = 1.00
  let load_current = load_level
  let probe_rises = 4
  let slowest_hz = 0.242e6
  let probe_bound = (probe_rises + 1) / slowest_hz
  let supply = supply_level
  let threshold = supply / 2
  let run_bound = $run_times[1]
  let chunk = $run_times[2]
  let time_now = 0
  let settled = 0
  let first_pass = 1
  while time_now < run_bound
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
      echo load bench: the run ended at $&time_now s before the drift was decided
      break
    end
    let above = v(clkout) gt threshold
    let rises = mean((above[1,points-1] - above[0,points-2]) gt 0) * (points - 1)
    if rises >= 2 * drift_periods + 1
      let last_rise = rises
      let middle_rise = rises - drift_periods
      let first_rise = rises - 2 * drift_periods
      meas tran window_end when v(clkout)=$&threshold rise=$&last_rise
      meas tran window_middle when v(clkout)=$&threshold rise=$&middle_rise
      meas tran window_start when v(clkout)=$&threshold rise=$&first_rise
      meas tran mean_before avg v(vout) from=$&window_start to=$&window_middle
      meas tran mean_after avg v(vout) from=$&window_middle to=$&window_end
      let drift = mean_after - mean_before
      echo load bench: $&rises periods, VOUT $&mean_after V, drift $&drift V over $&drift_periods periods
      if abs(drift) < drift_limit
        let settled = 1
        break
      end
      if mean_after < fail_level
        if drift < 0
          echo load bench: VOUT below $&fail_level V and falling, so the run stops here
          let settled = 2
          break
        end
      end
    end
    if rises >= max_periods
      echo load bench: VOUT still drifts after $&max_periods periods so no output figure
      break
    end
  end
  if time_now >= run_bound
    if settled = 0
      echo load bench: the clock slowed so that the bound ended the run before the drift was decided
    end
  end
end

if settled > 0
  * Measure over the last window of whole periods
  let period = (window_end - window_middle) / drift_periods
  let fclk_mhz = 1e-6 / period
  let vout_v = mean_after
  echo "fclk_mhz = $&fclk_mhz"
  echo "vout_v = $&vout_v"
end
if settled = 1
  meas tran vout_high max v(vout) from=$&window_middle to=$&window_end
  meas tran vout_low min v(vout) from=$&window_middle to=$&window_end
  let ripple_mv = 1e3 * (vout_high - vout_low)
  meas tran input_charge integ i(vin) from=$&window_middle to=$&window_end
  let pin = -supply * input_charge / (window_end - window_middle)
  let efficiency_pct = 100 * vout_v * load_current / pin
  echo "ripple_mv = $&ripple_mv"
  echo "efficiency_pct = $&efficiency_pct"
end

* Count the periods simulated, for doc/runtime.rst
let periods = $probe_count
if $main_run = 1
  let periods = $probe_count + rises
end
echo "periods = $&periods"
.endc
.end
