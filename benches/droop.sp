* Parked-droop bench of the pump

* Set the default supply and load for runs outside signoff, which sets its own.
* A row's at = {iload = ...} overrides the load, since the last .param wins.
.param vdd=0.4
.param iload=0
.csparam supply_level={vdd}

* Start VOUT at the top of the band, 1.20 V plus 60 mV, and scale the stage
* nodes from their ideal levels by the same ratio
.param top=1.26
.param scale={top/(4*vdd)}
.csparam band_top={top}

* Reservoir capacitor of irolatch/sizes.py
.include $ROOT/build/pump_bench/regulation.spice

* Pump with the 1 pF load, the reservoir beside it and the load current.
* STOP is the product of VIN and a park level that the control script steps,
* held high for the first 2 ns as the other decks do.
Vin vin 0 {vdd}
xdut vin vout stop clkout 0 pump
Cload vout 0 1p
Creservoir vout 0 {reservoir}
Iload vout 0 {iload}
Cclkout clkout 0 5f
Vpark park 0 dc 0
Vhold hold 0 pwl(0 1 1n 1 2n 0)
Bstop stop 0 V = V(vin) * max(V(park), V(hold))

* Tub and well junctions that extraction drops
.include $ROOT/build/pump_bench/junctions.spice

* Solve with KLU and shunt every node with 1e15 ohm, as the other pump decks do
.options klu rshunt=1e15

* Start every stage node at its ideal level scaled to VOUT at the band top
.ic v(xdut.out1)={2*vdd*scale} v(xdut.out2)={3*vdd*scale} v(vout)={top}
.ic v(xdut.p1)={vdd*scale} v(xdut.q1)={2*vdd*scale} v(xdut.p2)={3*vdd*scale} v(xdut.q2)={2*vdd*scale} v(xdut.p3)={3*vdd*scale} v(xdut.q3)={top}
.ic v(xdut.xstage1.bn1)={vdd*scale} v(xdut.xstage1.bn2)={vdd*scale} v(xdut.xstage1.wp1)={2*vdd*scale} v(xdut.xstage1.wp2)={2*vdd*scale}
.ic v(xdut.xstage2.bn1)={2*vdd*scale} v(xdut.xstage2.bn2)={2*vdd*scale} v(xdut.xstage2.wp1)={3*vdd*scale} v(xdut.xstage2.wp2)={3*vdd*scale}
.ic v(xdut.xstage3.bn1)={3*vdd*scale} v(xdut.xstage3.bn2)={3*vdd*scale} v(xdut.xstage3.wp1)={top} v(xdut.xstage3.wp2)={top}

* Start the bootstrap capacitor tops at their precharge levels, since T2 has no DC path
.ic v(xdut.xclock.xdriver.t1)={vdd} v(xdut.xclock.xdriver.t2)=0
.ic v(xdut.xclock.xbuffers.xbootstrap_a.t1)={vdd} v(xdut.xclock.xbuffers.xbootstrap_a.t2)=0
.ic v(xdut.xclock.xbuffers.xbootstrap_b.t1)={vdd} v(xdut.xclock.xbuffers.xbootstrap_b.t2)=0

* The ring runs from the band top until it has given four CLKOUT rises, which
* measure its period. Then STOP rises and the bench waits 3 periods for the
* ring to park, and judges the next 20 periods of that period. CLK and CLKB
* must sit low and high throughout that window (design review, L1). The droop
* runs from VOUT's highest point in the 3 periods after STOP's rise to the
* window's end, so that it holds the charge that a wrongly parked pump shares
* back from VOUT at once, as well as the slow droop after it. A ring that never
* gives four rises prints no figures.

.control
set num_threads=1

* Set bench rules in clock periods
let probe_rises = 4
let park_periods = 3
let window_periods = 20
* Take CLK as low below a tenth of VIN and CLKB as high above nine tenths
let low_share = 0.1
let high_share = 0.9
* Give up on a clock slower than half the lowest that the clock rows allow (0.484 MHz)
let slowest_hz = 0.242e6
let probe_bound = (probe_rises + 1) / slowest_hz
let run_bound = (probe_rises + 1 + park_periods + window_periods) / slowest_hz
let supply = supply_level
let half = supply / 2

* Run the ring, pausing to count CLKOUT rises. Cap the step at 2 ns, under
* half the period of the fastest clock that the clock rows allow (74.9 MHz),
* and keep the cap through the park, which costs little on a quiet pump
let chunk = 20n
let pause_at = chunk
let rises = 0
let time_now = 0
stop when time > $&pause_at
tran 0.1n $&run_bound 0 2n
while rises < probe_rises
  let time_before = time_now
  let points = length(time)
  let time_now = time[points - 1]
  if time_now <= time_before
    echo droop bench: the run stopped at $&time_now s so no figures
    break
  end
  let clock_high = v(clkout) gt half
  let rises = mean((clock_high[1,points-1] - clock_high[0,points-2]) gt 0) * (points - 1)
  echo droop bench: at $&time_now s $&rises CLKOUT rises of $&probe_rises
  if rises >= probe_rises
    break
  end
  if time_now >= probe_bound
    echo droop bench: fewer CLKOUT rises than needed within the bound so no figures
    break
  end
  let chunk = 2 * chunk
  let pause_at = time_now + chunk
  delete all
  stop when time > $&pause_at
  resume
end

set probe_count = "$&rises"
let judged_periods = 0
if rises >= probe_rises
  meas tran probe_start when v(clkout)=$&half rise=2
  meas tran probe_end when v(clkout)=$&half rise=$&probe_rises
  let period = (probe_end - probe_start) / (probe_rises - 2)
  echo droop bench: periods of $&period s before the park

  * Raise STOP and let the ring park with the step still capped
  let park_time = time_now
  let park_vout = v(vout)[length(time) - 1]
  alter vpark dc = 1
  echo droop bench: STOP raised at $&park_time s with VOUT $&park_vout V
  let pause_at = park_time + park_periods * period
  delete all
  stop when time > $&pause_at
  resume

  * Run the window
  let judged_periods = park_periods + window_periods
  let window_start = pause_at
  let window_end = window_start + window_periods * period
  delete all
  stop when time > $&window_end
  resume
  let time_now = time[length(time) - 1]
  if time_now < window_end - period / 1000
    echo droop bench: the run ended at $&time_now s before the window did so no figures
  else
    * Find VOUT's highest sample after STOP's rise and before the window
    meas tran vout_end find v(vout) at=$&window_end
    let parking = (time ge park_time) * (time le window_start)
    let park_peak = vecmax(v(vout) * parking)
    let peak_time = vecmin(time + 1e3 * (1 - parking * (v(vout) ge park_peak)))
    meas tran clk_top max v(xdut.clk) from=$&window_start to=$&window_end
    meas tran clkb_bottom min v(xdut.clkb) from=$&window_start to=$&window_end
    let droop_mv_us = 1e-3 * (park_peak - vout_end) / (window_end - peak_time)
    let droop_mv_period = droop_mv_us * 1e6 * period
    let clk_share = clk_top / supply
    let clkb_share = clkb_bottom / supply
    let parked = (clk_share lt low_share) * (clkb_share gt high_share)
    let fclk_mhz = 1e-6 / period
    echo "fclk_mhz = $&fclk_mhz"
    echo "park_v = $&park_vout"
    echo "park_peak_v = $&park_peak"
    echo "droop_mv_us = $&droop_mv_us"
    echo "droop_mv_period = $&droop_mv_period"
    echo "clk_top_v = $&clk_top"
    echo "clkb_bottom_v = $&clkb_bottom"
    echo "parked = $&parked"
  end
end

* Count the periods simulated, for doc/runtime.rst
let periods = $probe_count + judged_periods
echo "periods = $&periods"
.endc
.end
