* Clock comparison bench of the pump stages

* Set the defaults for runs outside signoff, which sets its own. A run's
* --at fclk=... --at swing=... --at dead=... --at iload=... overrides them,
* since the last .param wins. signoff sweeps the values of one --at that are
* separated by commas, so give each parameter its own --at
.param vdd=0.4
.csparam supply_level={vdd}
.param iload=100n
.csparam load_level={iload}

* Set the bench clocks. fclk in Hz, swing in V from VSS, edge the 0 to 100%
* ramp of every rise and fall in s, dead the time from one clock's fall to the
* other's rise as a share of the period, both at half the swing
.param fclk=5.9e6
.param swing=0.396
.param edge=1n
.param dead=0
.param period={1/fclk}
.param clock_start=2n
.csparam clock_hz={fclk}
.csparam clock_swing={swing}
.csparam clock_dead={dead}
.csparam clock_begin={clock_start}

* Pump stages and capacitors of cells/pump.spice, without clockgen, on the same
* nets, so that the load bench's initial conditions and the stage junctions of
* the pump's include reach the same nodes
.subckt pump_stages VIN VOUT CLK CLKB VSS
XSTAGE1 VIN OUT1 P1 Q1 VOUT VSS cts_pair
XSTAGE2 OUT1 OUT2 P2 Q2 VOUT VSS cts_pair
XSTAGE3 OUT2 VOUT P3 Q3 VOUT VSS cts_pair
XCAPS P1 CLK Q1 CLKB P2 CLKB Q2 CLK P3 CLK Q3 CLKB cap_array
.ends pump_stages

* Stages with the load current and 1 pF, driven by ideal bench clocks. CLKB
* starts high and CLK low, where STOP parks the pump's own clocks, and CLKB
* falls first at 2 ns
Vin vin 0 {vdd}
Vclk clk 0 pulse(0 {swing} {clock_start+dead*period} {edge} {edge} {period/2-dead*period-edge} {period})
Vclkb clkb 0 pulse({swing} 0 {clock_start} {edge} {edge} {period/2+dead*period-edge} {period})
xdut vin vout clk clkb 0 pump_stages
Cload vout 0 1p
Iload vout 0 {iload}

* Tub and well junctions of the stages that extraction drops, the pump's include
* less clockgen's
.include $ROOT/build/clock_comparison/junctions.spice

* Solve with KLU and shunt every node with 1e15 ohm, as benches/load.sp does
.options klu rshunt=1e15

* Start the stage nodes as benches/load.sp does
.param start=0.84375
.param inner=0.75
.ic v(vout)={start*2*4*vdd/3} v(xdut.q3)={start*2*4*vdd/3} v(xdut.xstage3.wp1)={start*2*4*vdd/3} v(xdut.xstage3.wp2)={start*2*4*vdd/3}
.ic v(xdut.out1)={inner*2*vdd} v(xdut.out2)={inner*3*vdd}
.ic v(xdut.p1)={inner*vdd} v(xdut.q1)={inner*2*vdd} v(xdut.p2)={inner*3*vdd} v(xdut.q2)={inner*2*vdd} v(xdut.p3)={inner*3*vdd}
.ic v(xdut.xstage1.bn1)={inner*vdd} v(xdut.xstage1.bn2)={inner*vdd} v(xdut.xstage1.wp1)={inner*2*vdd} v(xdut.xstage1.wp2)={inner*2*vdd}
.ic v(xdut.xstage2.bn1)={inner*2*vdd} v(xdut.xstage2.bn2)={inner*2*vdd} v(xdut.xstage2.wp1)={inner*3*vdd} v(xdut.xstage2.wp2)={inner*3*vdd}
.ic v(xdut.xstage3.bn1)={inner*3*vdd} v(xdut.xstage3.bn2)={inner*3*vdd}

.control
set num_threads=1

* Set bench rules in clock periods, those of benches/load.sp
let max_periods = 300
let drift_periods = 5
let drift_limit = 0.5e-3
let fail_level = 1.00
let load_current = load_level
let supply = supply_level
let threshold = clock_swing / 2

* Run from the start with the step capped at a 100th of the period, pausing
* every drift window to compare the last two windows of whole periods. Take the
* period from the bench clock, so that no probe run is needed
let period = 1 / clock_hz
let run_bound = 1.2 * (max_periods + 2) * period
let chunk = drift_periods * period
let step_cap = period / 100
let pause_at = chunk
let rises = 0
let time_now = 0
let settled = 0
let first_pass = 1
echo clock comparison bench: period $&period s, CLK and CLKB from 0 to $&clock_swing V
stop when time > $&pause_at
tran 0.1n $&run_bound 0 $&step_cap
* Set the rules again, since the run's plot cannot see the vectors made before it
let max_periods = 300
let drift_periods = 5
let drift_limit = 0.5e-3
let fail_level = 1.00
let load_current = load_level
let supply = supply_level
let threshold = clock_swing / 2
let period = 1 / clock_hz
let run_bound = 1.2 * (max_periods + 2) * period
let chunk = drift_periods * period
let rises = 0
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
    echo clock comparison bench: the run ended at $&time_now s before the drift was decided
    break
  end
  let above = v(clk) gt threshold
  let rises = mean((above[1,points-1] - above[0,points-2]) gt 0) * (points - 1)
  if rises >= 2 * drift_periods + 1
    let last_rise = rises
    let middle_rise = rises - drift_periods
    let first_rise = rises - 2 * drift_periods
    meas tran window_end when v(clk)=$&threshold rise=$&last_rise
    meas tran window_middle when v(clk)=$&threshold rise=$&middle_rise
    meas tran window_start when v(clk)=$&threshold rise=$&first_rise
    meas tran mean_before avg v(vout) from=$&window_start to=$&window_middle
    meas tran mean_after avg v(vout) from=$&window_middle to=$&window_end
    let drift = mean_after - mean_before
    echo clock comparison bench: $&rises periods, VOUT $&mean_after V, drift $&drift V over $&drift_periods periods
    if abs(drift) < drift_limit
      let settled = 1
      break
    end
    if mean_after < fail_level
      if drift < 0
        echo clock comparison bench: VOUT below $&fail_level V and falling, so the run stops here
        let settled = 2
        break
      end
    end
  end
  if rises >= max_periods
    echo clock comparison bench: VOUT still drifts after $&max_periods periods so no output figure
    break
  end
end
if time_now >= run_bound
  if settled = 0
    echo clock comparison bench: the bound ended the run before the drift was decided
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
  * Count the power that both clock sources deliver, each its voltage times its current
  let clock_power = v(clk) * i(vclk) + v(clkb) * i(vclkb)
  meas tran clock_energy integ clock_power from=$&window_middle to=$&window_end
  let clock = -clock_energy / (window_end - window_middle)
  * Count the charge that each source delivers from the start of its rise to the
  * start of its fall, when a driver's pull-up would conduct. An ideal source takes
  * back on its fall the energy that it put into a capacitance on its rise, so
  * clock_uw leaves out the C V^2 f that drivers fed from VIN pay, and clock_vin_uw
  * charges that charge at VIN
  let bench_period = 1 / clock_hz
  let clock_share = 0.5 - clock_dead
  let phase_clk = (time - clock_begin) / bench_period - clock_dead
  let up_clk = (phase_clk - floor(phase_clk)) lt clock_share
  let phase_clkb = (time - clock_begin) / bench_period - 0.5 - clock_dead
  let up_clkb = (phase_clkb - floor(phase_clkb)) lt clock_share
  let pull_up_current = up_clk * i(vclk) + up_clkb * i(vclkb)
  meas tran pull_up_charge integ pull_up_current from=$&window_middle to=$&window_end
  let clock_vin = -supply * pull_up_charge / (window_end - window_middle)
  let pin_uw = 1e6 * pin
  let clock_uw = 1e6 * clock
  let clock_vin_uw = 1e6 * clock_vin
  let efficiency_vin_pct = 100 * vout_v * load_current / pin
  let efficiency_vin_clocks_pct = 100 * vout_v * load_current / (pin + clock)
  let efficiency_vin_drivers_pct = 100 * vout_v * load_current / (pin + clock_vin)
  echo "ripple_mv = $&ripple_mv"
  echo "pin_uw = $&pin_uw"
  echo "clock_uw = $&clock_uw"
  echo "clock_vin_uw = $&clock_vin_uw"
  echo "efficiency_vin_pct = $&efficiency_vin_pct"
  echo "efficiency_vin_clocks_pct = $&efficiency_vin_clocks_pct"
  echo "efficiency_vin_drivers_pct = $&efficiency_vin_drivers_pct"
end

* Print the bench clocks and load that the run took, so that a reader can check
* them against the point that it asked for
let swing_v = clock_swing
let dead_share = clock_dead
let load_a = load_current
echo "swing_v = $&swing_v"
echo "dead_share = $&dead_share"
echo "load_a = $&load_a"

* Count the periods simulated, for doc/runtime.rst
let periods = rises
echo "periods = $&periods"
.endc
.end
