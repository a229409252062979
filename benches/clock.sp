* Clock bench of the clock generator clockgen

* Set the default supply for runs outside signoff, which sets its own
.param vdd=0.4
.csparam supply_level={vdd}

* Clock generator, parked by STOP until 2 ns
Vclock vin_clock 0 {vdd}
Vstop stop 0 pwl(0 {vdd} 1n {vdd} 2n 0)
xdut vin_clock stop clk clkb clkout 0 clockgen
Cclkout clkout 0 5f

* Pump phases on CLK and CLKB, stage inputs on their own supply
Vpump vin 0 {vdd}
xstage1 vin out1 p1 q1 vout 0 cts_pair
xstage2 out1 out2 p2 q2 vout 0 cts_pair
xstage3 out2 vout p3 q3 vout 0 cts_pair
xcaps p1 clk q1 clkb p2 clkb q2 clk p3 clk q3 clkb cap_array
Cload vout 0 1p

* Tub and well junctions that extraction drops
.include $ROOT/build/clock_bench/junctions.spice

* Solve with KLU, which gave the same figures in half the time of the default
* solver on the extracted pump at ss_0. Shunt every node with 1e15 ohm, since KLU
* found a singular matrix at nodes with no DC path in a Monte Carlo sample
* (612230016 of seed 20261223 at ss_0), and the shunt moved pin_uw by 2 ppm
.options klu rshunt=1e15

* Start pump at two thirds of its ideal levels
.ic v(out1)={4*vdd/3} v(out2)={2*vdd} v(vout)={8*vdd/3}
.ic v(p1)={2*vdd/3} v(q1)={4*vdd/3} v(p2)={2*vdd} v(q2)={4*vdd/3} v(p3)={2*vdd} v(q3)={8*vdd/3}
.ic v(xstage1.bn1)={2*vdd/3} v(xstage1.bn2)={2*vdd/3} v(xstage1.wp1)={4*vdd/3} v(xstage1.wp2)={4*vdd/3}
.ic v(xstage2.bn1)={4*vdd/3} v(xstage2.bn2)={4*vdd/3} v(xstage2.wp1)={2*vdd} v(xstage2.wp2)={2*vdd}
.ic v(xstage3.bn1)={2*vdd} v(xstage3.bn2)={2*vdd} v(xstage3.wp1)={8*vdd/3} v(xstage3.wp2)={8*vdd/3}

* Start the bootstrap capacitor tops at their precharge levels, since T2 has no DC path
.ic v(xdut.xdriver.t1)={vdd} v(xdut.xdriver.t2)=0
.ic v(xdut.xbuffers.xbootstrap_a.t1)={vdd} v(xdut.xbuffers.xbootstrap_a.t2)=0
.ic v(xdut.xbuffers.xbootstrap_b.t1)={vdd} v(xdut.xbuffers.xbootstrap_b.t2)=0

.control
set num_threads=1

* Set bench rules in clock periods
let warm_periods = 30
let counted_periods = 10
let park_periods = 5
let probe_rises = 4
* Give up on a clock slower than half the lowest that the rows allow (0.484 MHz),
* so that a slow clock still prints its failing figure
let slowest_hz = 0.242e6
let probe_bound = (probe_rises + 1) / slowest_hz
let supply = supply_level
let threshold = supply / 2

* Find the period, pausing to count CLK rises. Cap the step at 2 ns, under half
* the period of the fastest clock that the rows allow (74.9 MHz)
let chunk = 20n
let pause_at = chunk
let clk_rises = 0
let time_now = 0
stop when time > $&pause_at
tran 0.1n $&probe_bound 0 2n
while clk_rises < probe_rises
  let points = length(time)
  let time_now = time[points - 1]
  let above = v(clk) gt threshold
  let clk_rises = mean((above[1,points-1] - above[0,points-2]) gt 0) * (points - 1)
  echo clock bench: at $&time_now s $&clk_rises CLK rises of $&probe_rises
  if clk_rises >= probe_rises
    break
  end
  if time_now >= probe_bound
    echo clock bench: fewer CLK rises than needed within the bound so no figures
    break
  end
  let chunk = 2 * chunk
  let pause_at = time_now + chunk
  delete all
  stop when time > $&pause_at
  resume
end

set probe_count = "$&clk_rises"
set main_run = 0
if clk_rises >= probe_rises
  meas tran probe_start when v(clk)=$&threshold rise=2
  meas tran probe_end when v(clk)=$&threshold rise=$&probe_rises
  let probe_period = (probe_end - probe_start) / (probe_rises - 2)
  echo clock bench: first periods of $&probe_period s

  * Plan the whole run from the first periods, with a fifth more for a clock that slows
  let run_periods = 1.2 * (warm_periods + counted_periods + 2)
  let edge = probe_period / 100
  let raise_at = run_periods * probe_period
  let raised_at = raise_at + edge
  let lower_at = raise_at + 2 * park_periods * probe_period
  let lowered_at = lower_at + edge
  let park_end = lower_at + 1.2 * park_periods * probe_period
  let step_cap = probe_period / 200
  alter @vstop[pwl] = [ 0 $&supply 1n $&supply 2n 0 $&raise_at 0 $&raised_at $&supply $&lower_at $&supply $&lowered_at 0 ]
  delete all
  set run_times = ( $&raise_at $&lower_at $&park_end $&step_cap )
  echo clock bench: STOP high from $&raise_at s to $&lower_at s and run to $&park_end s
  tran 0.1n $&park_end 0 $&step_cap
  set main_run = 1

  * Carry the times over, since the new run's plot cannot see the first run's vectors
  let raise_at = $run_times[1]
  let lower_at = $run_times[2]
  let park_end = $run_times[3]
  let points = length(time)
  let time_now = time[points - 1]
  let above = v(clk) gt threshold
  let early = time lt raise_at
  let clk_rises = mean(((above[1,points-1] - above[0,points-2]) gt 0) * early[1,points-1]) * (points - 1)
  let needed_rises = warm_periods + counted_periods + 2
  echo clock bench: $&clk_rises CLK rises before STOP rose and $&needed_rises needed
  let run_rises = mean((above[1,points-1] - above[0,points-2]) gt 0) * (points - 1)
end

if clk_rises >= needed_rises
  * Measure counted periods of CLK
  let first_rise = warm_periods + 1
  let last_rise = warm_periods + 1 + counted_periods
  meas tran window_start when v(clk)=$&threshold rise=$&first_rise
  meas tran window_end when v(clk)=$&threshold rise=$&last_rise
  let period = (window_end - window_start) / counted_periods
  let fclk_mhz = 1e-6 / period
  echo "fclk_mhz = $&fclk_mhz"

  * Measure VIN power of the clock generator alone
  meas tran clock_charge integ i(vclock) from=$&window_start to=$&window_end
  let pin_uw = -1e6 * supply * clock_charge / (window_end - window_start)
  echo "pin_uw = $&pin_uw"

  * Count CLKB rises from the window start to STOP, since its periods start from its own rises
  let above = v(clkb) gt threshold
  let inside = (time gt window_start) * (time lt raise_at)
  let clkb_rises = mean(((above[1,points-1] - above[0,points-2]) gt 0) * inside[1,points-1]) * (points - 1)
  echo clock bench: $&clkb_rises CLKB rises after the window start

  * Measure duty, settled levels and opposing edges of CLK, period by period
  let high_clk = 10
  let low_clk = -10
  let on_clk = 0
  let cross_worst = 0
  let index = 0
  while index < counted_periods
    let rise_number = first_rise + index
    let next_number = rise_number + 1
    meas tran rise_at when v(clk)=$&threshold rise=$&rise_number
    meas tran next_at when v(clk)=$&threshold rise=$&next_number
    meas tran fall_at when v(clk)=$&threshold fall=1 td=$&rise_at
    let on_clk = on_clk + fall_at - rise_at
    let from_time = rise_at + 0.5 * (fall_at - rise_at)
    let to_time = rise_at + 0.9 * (fall_at - rise_at)
    meas tran level_high min v(clk) from=$&from_time to=$&to_time
    let from_time = fall_at + 0.5 * (next_at - fall_at)
    let to_time = fall_at + 0.9 * (next_at - fall_at)
    meas tran level_low max v(clk) from=$&from_time to=$&to_time
    if level_high < high_clk
      let high_clk = level_high
    end
    if level_low > low_clk
      let low_clk = level_low
    end
    * Pair each CLK edge with the opposing CLKB edge from a quarter period before it
    let from_time = rise_at - period / 4
    meas tran opposing_at when v(clkb)=$&threshold fall=1 td=$&from_time
    let cross_now = abs(opposing_at - rise_at)
    if cross_now > cross_worst
      let cross_worst = cross_now
    end
    let from_time = fall_at - period / 4
    meas tran opposing_at when v(clkb)=$&threshold rise=1 td=$&from_time
    let cross_now = abs(opposing_at - fall_at)
    if cross_now > cross_worst
      let cross_worst = cross_now
    end
    let index = index + 1
  end
  let duty_clk_pct = 100 * on_clk / (window_end - window_start)
  echo "duty_clk_pct = $&duty_clk_pct"
  let cross_pct = 100 * cross_worst / period
  echo "cross_pct = $&cross_pct"

  if clkb_rises >= counted_periods + 1
    * Measure duty and settled levels of CLKB over its own counted periods
    let high_clkb = 10
    let low_clkb = -10
    let on_clkb = 0
    let index = 0
    while index < counted_periods
      let rise_number = index + 1
      let next_number = index + 2
      meas tran rise_at when v(clkb)=$&threshold rise=$&rise_number td=$&window_start
      meas tran next_at when v(clkb)=$&threshold rise=$&next_number td=$&window_start
      meas tran fall_at when v(clkb)=$&threshold fall=1 td=$&rise_at
      if index = 0
        let clkb_start = rise_at
      end
      let clkb_end = next_at
      let on_clkb = on_clkb + fall_at - rise_at
      let from_time = rise_at + 0.5 * (fall_at - rise_at)
      let to_time = rise_at + 0.9 * (fall_at - rise_at)
      meas tran level_high min v(clkb) from=$&from_time to=$&to_time
      let from_time = fall_at + 0.5 * (next_at - fall_at)
      let to_time = fall_at + 0.9 * (next_at - fall_at)
      meas tran level_low max v(clkb) from=$&from_time to=$&to_time
      if level_high < high_clkb
        let high_clkb = level_high
      end
      if level_low > low_clkb
        let low_clkb = level_low
      end
      let index = index + 1
    end
    let duty_clkb_pct = 100 * on_clkb / (clkb_end - clkb_start)
    echo "duty_clkb_pct = $&duty_clkb_pct"
    let swing_clk = high_clk - low_clk
    let swing_clkb = high_clkb - low_clkb
    let swing_pct = 100 * swing_clk / supply
    if swing_clkb < swing_clk
      let swing_pct = 100 * swing_clkb / supply
    end
    echo clock bench: CLK from $&low_clk to $&high_clk V and CLKB from $&low_clkb to $&high_clkb V
    echo "swing_pct = $&swing_pct"
  end

  * Judge the park over the second half of the STOP pulse, in measured periods
  let park_from = raise_at + park_periods * period
  let back_by = lower_at + park_periods * period
  if back_by <= time_now
    meas tran parked_clk max v(clk) from=$&park_from to=$&lower_at
    meas tran parked_clkb min v(clkb) from=$&park_from to=$&lower_at
    * Count rises within the park periods after STOP falls
    let late = (time gt lower_at) * (time lt back_by)
    let above = v(clk) gt threshold
    let back_clk = mean(((above[1,points-1] - above[0,points-2]) gt 0) * late[1,points-1]) * (points - 1)
    let above = v(clkb) gt threshold
    let back_clkb = mean(((above[1,points-1] - above[0,points-2]) gt 0) * late[1,points-1]) * (points - 1)
    echo clock bench: parked CLK up to $&parked_clk V and CLKB down to $&parked_clkb V with $&back_clk and $&back_clkb rises after STOP fell
    let parked = 0
    if parked_clk < 0.1 * supply
      if parked_clkb > 0.9 * supply
        if back_clk >= 2
          if back_clkb >= 2
            let parked = 1
          end
        end
      end
    end
    echo "parked = $&parked"
  else
    echo clock bench: the clock slowed so that the run ended before the park was decided
  end

  * Interpolate the crossings of VIN/2 from the vectors, since a meas that finds no
  * crossing leaves no vector and stops the deck's later lines
  let before = time[0,points-2]
  let span = time[1,points-1] - before
  let never = 2 * time_now
  let level = v(stop)
  let change = level[1,points-1] - level[0,points-2]
  let stop_at = before + span * (threshold - level[0,points-2]) / (change + (change eq 0))
  let above = level gt threshold
  let stop_up = (above[1,points-1] - above[0,points-2]) gt 0
  let stop_down = (above[0,points-2] - above[1,points-1]) gt 0
  let level = v(clk)
  let change = level[1,points-1] - level[0,points-2]
  let clk_at = before + span * (threshold - level[0,points-2]) / (change + (change eq 0))
  let above = level gt threshold
  let clk_up = (above[1,points-1] - above[0,points-2]) gt 0
  let clk_edge = above[1,points-1] ne above[0,points-2]
  let level = v(clkb)
  let change = level[1,points-1] - level[0,points-2]
  let clkb_at = before + span * (threshold - level[0,points-2]) / (change + (change eq 0))
  let above = level gt threshold
  let clkb_edge = above[1,points-1] ne above[0,points-2]

  * Find the STOP pulse
  let stop_rise = vecmin(stop_at * stop_up + never * (1 - stop_up))
  let after_rise = stop_down * (stop_at gt stop_rise)
  let stop_fall = vecmin(stop_at * after_rise + never * (1 - after_rise))
  let pulse_end = time_now
  if stop_fall < time_now
    let pulse_end = stop_fall
  end

  if stop_rise < time_now
    * Find the last CLK or CLKB edge while STOP is high
    let clk_pulse = (clk_at gt stop_rise) * (clk_at lt pulse_end)
    let clkb_pulse = (clkb_at gt stop_rise) * (clkb_at lt pulse_end)
    let last_edge = stop_rise
    let last_clk = vecmax(clk_at * clk_edge * clk_pulse)
    if last_clk > last_edge
      let last_edge = last_clk
    end
    let last_clkb = vecmax(clkb_at * clkb_edge * clkb_pulse)
    if last_clkb > last_edge
      let last_edge = last_clkb
    end

    * Decide the park only when CLK stays low and CLKB high with no edge over the
    * period before the end of the pulse, so that a clock still running prints nothing
    let quiet = (time gt pulse_end - period) * (time lt pulse_end)
    let clk_quiet = vecmax(v(clk) - 2 * supply * (1 - quiet))
    let clkb_quiet = vecmin(v(clkb) + 2 * supply * (1 - quiet))
    let park_time = (last_edge - stop_rise) / period
    echo clock bench: last edge $&park_time periods after STOP rose with CLK up to $&clk_quiet V and CLKB down to $&clkb_quiet V at the end of the pulse
    let settled = 0
    if last_edge < pulse_end - period
      if clk_quiet < threshold
        if clkb_quiet > threshold
          let settled = 1
          echo "park_periods = $&park_time"
        end
      end
    end

    * Count CLK rises while STOP is high, up to the run's end only for a parked clock
    let park_count = floor(mean(clk_up * clk_pulse) * (points - 1) + 0.5)
    let decided = settled + (stop_fall lt time_now)
    if decided > 0
      echo "park_rises = $&park_count"
    end
  end

  if stop_fall < time_now
    * Find the first CLK rises after STOP falls
    let restart = clk_up * (clk_at gt stop_fall)
    let first_rise_at = vecmin(clk_at * restart + never * (1 - restart))
    if first_rise_at < time_now
      let restart_time = (first_rise_at - stop_fall) / period
      echo "restart_periods = $&restart_time"
      let restart = restart * (clk_at gt first_rise_at)
      let second_rise_at = vecmin(clk_at * restart + never * (1 - restart))
      if second_rise_at < time_now
        let whole_time = (second_rise_at - stop_fall) / period
        echo clock bench: first whole CLK period ends $&whole_time periods after STOP fell
      end
    else
      echo clock bench: no CLK rise after STOP fell so no restart figure
    end
  else
    echo clock bench: STOP did not fall within the run so no restart figure
  end
else
  echo clock bench: too few CLK rises before STOP rose so no figures
end

* Count the periods simulated, for doc/runtime.rst
let periods = $probe_count
if $main_run = 1
  let periods = $probe_count + run_rises
end
echo "periods = $&periods"
.endc
.end
