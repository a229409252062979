v {xschem version=3.4.7 file_version=1.2
* Regulation bench of the pump
*
* Drawing of benches/regulation.sp. Export its netlist with
* python3 -m irolatch.views netlist --out build/views
}
G {}
K {}
V {}
S {}
E {}
T {Regulation bench of the pump, drawn from benches/regulation.sp} -440 -260 0 0 0.4 0.4 {}
T {Pump with the 1 pF load, the reservoir beside it and the load current} -440 -160 0 0 0.2 0.2 {}
T {Compare VOUT with the reference, ABOVE at VIN when VOUT lies above it.
The reference is a source so that the no-load run can step it.} -440 180 0 0 0.2 0.2 {}
T {Bridge ABOVE and CLKOUT at VIN / 2 against half_vin,
so that a dead VIN reads as unknown} 60 180 0 0 0.2 0.2 {}
T {Run the burst controller} 680 200 0 0 0.2 0.2 {}
T {Drive STOP at VIN from the controller's output.
Hold STOP for the first 2 ns as the other decks do.} 960 180 0 0 0.2 0.2 {}
T {Parameters, models, includes and options} -440 460 0 0 0.2 0.2 {}
T {Initial conditions and the control script, hidden for their length} 500 740 0 0 0.2 0.2 {}
N 460 280 680 280 {}
N 460 320 680 320 {}
N 840 300 970 300 {}
C {vsource.sym} -400 0 0 0 {name=Vin value=\{vdd\} savecurrent=false}
C {lab_pin.sym} -400 -30 0 0 {name=p1 sig_type=std_logic lab=vin}
C {gnd.sym} -400 30 0 0 {name=l1 lab=0}
C {pump.sym} 0 0 0 0 {name=xdut}
C {lab_pin.sym} -100 -40 0 0 {name=p2 sig_type=std_logic lab=vin}
C {lab_pin.sym} -100 40 0 0 {name=p3 sig_type=std_logic lab=stop}
C {lab_pin.sym} 100 -40 0 1 {name=p4 sig_type=std_logic lab=vout}
C {lab_pin.sym} 100 40 0 1 {name=p5 sig_type=std_logic lab=clkout}
C {gnd.sym} 0 80 0 0 {name=l2 lab=0}
C {capa.sym} 300 0 0 0 {name=Cload value=1p m=1
format="@name @pinlist @value"}
C {lab_pin.sym} 300 -30 0 0 {name=p6 sig_type=std_logic lab=vout}
C {gnd.sym} 300 30 0 0 {name=l3 lab=0}
C {capa.sym} 440 0 0 0 {name=Creservoir value=\{reservoir\} m=1
format="@name @pinlist @value"}
C {lab_pin.sym} 440 -30 0 0 {name=p7 sig_type=std_logic lab=vout}
C {gnd.sym} 440 30 0 0 {name=l4 lab=0}
C {isource.sym} 580 0 0 0 {name=Iload value=\{iload\}}
C {lab_pin.sym} 580 -30 0 0 {name=p8 sig_type=std_logic lab=vout}
C {gnd.sym} 580 30 0 0 {name=l5 lab=0}
C {capa.sym} 720 0 0 0 {name=Cclkout value=5f m=1
format="@name @pinlist @value"}
C {lab_pin.sym} 720 -30 0 0 {name=p9 sig_type=std_logic lab=clkout}
C {gnd.sym} 720 30 0 0 {name=l6 lab=0}
C {vsource.sym} -400 300 0 0 {name=Vreference value=\{threshold\} savecurrent=false}
C {lab_pin.sym} -400 270 0 0 {name=p10 sig_type=std_logic lab=reference}
C {gnd.sym} -400 330 0 0 {name=l7 lab=0}
C {bsource.sym} -260 300 0 0 {name=Babove VAR=V FUNC="V(vin) * (V(vout) > V(reference))" m=1
format="@name @pinlist @VAR = @FUNC"}
C {lab_pin.sym} -260 270 0 0 {name=p11 sig_type=std_logic lab=above}
C {gnd.sym} -260 330 0 0 {name=l8 lab=0}
C {bsource.sym} 60 300 0 0 {name=Bhalf VAR=V FUNC="V(vin) / 2" m=1
format="@name @pinlist @VAR = @FUNC"}
C {lab_pin.sym} 60 270 0 0 {name=p12 sig_type=std_logic lab=half_vin}
C {gnd.sym} 60 330 0 0 {name=l9 lab=0}
C {differential_adc_bridge.sym} 400 300 0 0 {name=abridge_in model=bridge_in}
C {lab_pin.sym} 340 280 0 0 {name=p13 sig_type=std_logic lab=above}
C {lab_pin.sym} 340 320 0 0 {name=p14 sig_type=std_logic lab=clkout}
C {lab_pin.sym} 400 360 0 0 {name=p15 sig_type=std_logic lab=half_vin}
C {lab_pin.sym} 460 280 0 1 {name=p16 sig_type=std_logic lab=above_digital}
C {lab_pin.sym} 460 320 0 1 {name=p17 sig_type=std_logic lab=clkout_digital}
C {burst_controller.sym} 760 300 0 0 {name=acontroller model=controller}
C {lab_pin.sym} 840 300 0 1 {name=p18 sig_type=std_logic lab=stop_digital}
C {dac_bridge.sym} 1000 300 0 0 {name=abridge_out dac_bridge_model=bridge_out}
C {lab_pin.sym} 1030 300 0 1 {name=p19 sig_type=std_logic lab=stop_level}
C {vsource.sym} 1200 300 0 0 {name=Vhold value="pwl(0 1 1n 1 2n 0)" savecurrent=false}
C {lab_pin.sym} 1200 270 0 0 {name=p20 sig_type=std_logic lab=hold}
C {gnd.sym} 1200 330 0 0 {name=l10 lab=0}
C {bsource.sym} 1340 300 0 0 {name=Bstop VAR=V FUNC="V(vin) * max(V(stop_level), V(hold))" m=1
format="@name @pinlist @VAR = @FUNC"}
C {lab_pin.sym} 1340 270 0 0 {name=p21 sig_type=std_logic lab=stop}
C {gnd.sym} 1340 330 0 0 {name=l11 lab=0}
C {code_shown.sym} -400 540 0 0 {name=parameters only_toplevel=false value="* Set the default supply and load for runs outside signoff, which sets its own.
* A row's at = \{iload = ...\} overrides the load, since the last .param wins.
.param vdd=0.4
.param iload=0
.csparam supply_level=\{vdd\}
.csparam load_current=\{iload\}

* Reservoir capacitor and comparator threshold of irolatch/sizes.py
.include $ROOT/build/pump_bench/regulation.spice
.csparam threshold_level=\{threshold\}"}
C {code_shown.sym} 500 540 0 0 {name=models only_toplevel=false value=".model bridge_in adc_bridge(in_low=-1m in_high=1m)
.model bridge_out dac_bridge(out_low=0 out_high=1 out_undef=0 t_rise=1n t_fall=1n)"}
C {code_shown.sym} 500 640 0 0 {name=controller_model only_toplevel=false value="* d_cosim matches ports by position, so list them in the order of the Verilog port list
.model controller d_cosim(simulation=\\"$ROOT/build/controller/burst_controller.so\\")"}
C {code_shown.sym} -400 820 0 0 {name=junctions_options only_toplevel=false value="* Tub and well junctions that extraction drops
.include $ROOT/build/pump_bench/junctions.spice

* Solve with KLU and shunt every node with 1e15 ohm, as the other pump decks do
.options klu rshunt=1e15"}
C {code.sym} 500 800 0 0 {name=initial_conditions only_toplevel=false value="* Start the stage nodes at two thirds of their ideal levels, VOUT near 1.07 V
* below the band, so a pump that never regulates cannot pass
.ic v(xdut.out1)=\{4*vdd/3\} v(xdut.out2)=\{2*vdd\} v(vout)=\{8*vdd/3\}
.ic v(xdut.p1)=\{2*vdd/3\} v(xdut.q1)=\{4*vdd/3\} v(xdut.p2)=\{2*vdd\} v(xdut.q2)=\{4*vdd/3\} v(xdut.p3)=\{2*vdd\} v(xdut.q3)=\{8*vdd/3\}
.ic v(xdut.xstage1.bn1)=\{2*vdd/3\} v(xdut.xstage1.bn2)=\{2*vdd/3\} v(xdut.xstage1.wp1)=\{4*vdd/3\} v(xdut.xstage1.wp2)=\{4*vdd/3\}
.ic v(xdut.xstage2.bn1)=\{4*vdd/3\} v(xdut.xstage2.bn2)=\{4*vdd/3\} v(xdut.xstage2.wp1)=\{2*vdd\} v(xdut.xstage2.wp2)=\{2*vdd\}
.ic v(xdut.xstage3.bn1)=\{2*vdd\} v(xdut.xstage3.bn2)=\{2*vdd\} v(xdut.xstage3.wp1)=\{8*vdd/3\} v(xdut.xstage3.wp2)=\{8*vdd/3\}

* Start the bootstrap capacitor tops at their precharge levels, since T2 has no DC path
.ic v(xdut.xclock.xdriver.t1)=\{vdd\} v(xdut.xclock.xdriver.t2)=0
.ic v(xdut.xclock.xbuffers.xbootstrap_a.t1)=\{vdd\} v(xdut.xclock.xbuffers.xbootstrap_a.t2)=0
.ic v(xdut.xclock.xbuffers.xbootstrap_b.t1)=\{vdd\} v(xdut.xclock.xbuffers.xbootstrap_b.t2)=0"}
C {code.sym} 680 800 0 0 {name=control only_toplevel=false value="* The loaded run (iload above 0) goes on through three bursts after the first
* park and judges them. It stops at the STOP rise that ends the third, plus a
* settling window for the last peak, and never after a fixed time.
*
* With no load a park lasts thousands of periods, since only leakage drains
* VOUT. So the no-load run judges the peak of its first burst from below, and
* takes its trough from the parked droop rate and the restart latency. After
* the first park it measures the droop over 20 periods, then steps the
* reference 0.1 V above VOUT, so that ABOVE falls as if VOUT had drooped to the
* threshold. The latency runs from ABOVE's fall at VIN / 2 to VOUT's turn
* upward, and the trough is the threshold less the droop over that latency
* and less the dip that the first clock edges after the restart draw from
* VOUT, which the droop alone would miss.
* A controller that does not restart the ring within 5 periods of ABOVE's fall
* gives no trough in either run, so its row fails.
*
* The ring runs with its step capped at a hundredth of the period. A parked
* pump is quiet, so the runs lift the cap for the park through ngspice's
* nostepsizelimit, which each resume reads again. The cap comes back 5 periods
* after STOP rises, for the peak that follows the park, and 2 periods before
* VOUT reaches the threshold by its droop, since the comparator's switch point
* is no breakpoint and an uncapped step would overshoot it.

.control
set num_threads=1

* Stop on a missing controller library
* d_cosim only prints a message when it cannot load its library and then holds
* STOP low, so quit with exit code 1 before any figure. Keep the path in a setcs
* variable, since ngspice lowers the case of set and fopen lines.
setcs controller_path=\\"$ROOT/build/controller/burst_controller.so\\"
set silent_fileio
fopen controller_file $controller_path
if $controller_file < 0
  echo regulation bench: no controller library at $controller_path so no figures
  quit 1
end
fclose $controller_file
unset silent_fileio

* Set bench rules in clock periods
set bound_periods = 1000
set max_rises = 400
set judged_bursts = 3
set settle_periods = 5
set droop_periods = 20
set restart_periods = 5
set guard_periods = 2
set running_periods = 20
set band_low = 1.14
set turn_rise = 1e-3
set reference_step = 0.1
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
    echo regulation bench: the run stopped at $&time_now s so no figures
    break
  end
  let clock_high = v(clkout) gt half
  let rises = mean((clock_high[1,points-1] - clock_high[0,points-2]) gt 0) * (points - 1)
  echo regulation bench: at $&time_now s $&rises CLKOUT rises of $&probe_rises
  if rises >= probe_rises
    break
  end
  if time_now >= probe_bound
    echo regulation bench: fewer CLKOUT rises than needed within the bound so no figures
    break
  end
  let chunk = 2 * chunk
  let pause_at = time_now + chunk
  delete all
  stop when time > $&pause_at
  resume
end

set probe_count = \\"$&rises\\"
set main_run = 0
if rises >= probe_rises
  meas tran probe_start when v(clkout)=$&half rise=2
  meas tran probe_end when v(clkout)=$&half rise=$&probe_rises
  let probe_period = (probe_end - probe_start) / (probe_rises - 2)
  echo regulation bench: first periods of $&probe_period s
  set probe_period = \\"$&probe_period\\"

  * Rerun from the start with the step capped at a 100th of the period. With
  * nostepsizelimit set, ngspice caps the step at a 50th of the run instead
  let run_bound = $bound_periods * probe_period
  let step_cap = probe_period / 100
  * Pause first a period past the probe's end, since ngspice ignores a
  * pause before the last time that it reached
  let pause_at = time_now + probe_period
  unset nostepsizelimit
  delete all
  stop when time > $&pause_at
  tran $&step_cap $&run_bound
  set main_run = 1
end

* Set the run's vectors again, since the new run's plot cannot see the probe's
let supply = supply_level
let half = supply / 2
let threshold = threshold_level
let loaded = load_current gt 0
let period = 1
let run_bound = 0
if $main_run = 1
  let period = $probe_period
  let run_bound = $bound_periods * period
end
* Take times within a thousandth of a period as reached, since pauses are set in six digits
let slack = period / 1000
let time_now = 0
let decided = 0
let stepped = 0
let step_time = 0
let step_vout = 0
let droop_from = -1
let droop_rate = 0
let entered = 0
let parks = 0
let falls = 0
let clock_rises = 0
let restart_ns = 0
let turn_ns = 0
let peak = 0
let park_first = 0
let park_second = 0
let park_last = 0

while $main_run = 1
  let time_before = time_now
  let points = length(time)
  let count = points - 1
  let time_now = time[count]
  if time_now <= time_before
    echo regulation bench: the run ended at $&time_now s before its figures were decided
    break
  end

  * Find the edges of STOP, ABOVE and CLKOUT, and VOUT's entry to the band
  let moments = time[1,count]
  let vout_wave = v(vout)
  let stop_wave = v(stop) gt half
  let above_wave = v(above) gt half
  let clock_wave = v(clkout) gt half
  let stop_up = (stop_wave[1,count] - stop_wave[0,count-1]) gt 0
  let stop_down = (stop_wave[1,count] - stop_wave[0,count-1]) lt 0
  let above_down = (above_wave[1,count] - above_wave[0,count-1]) lt 0
  let clock_up = (clock_wave[1,count] - clock_wave[0,count-1]) gt 0
  let band_up = (vout_wave[1,count] ge $band_low) * (vout_wave[0,count-1] lt $band_low)
  let stop_high = stop_wave[count]
  let above_high = above_wave[count]
  let vout_now = vout_wave[count]
  let clock_rises = floor(mean(clock_up) * count + 0.5)
  let parks = floor(mean(stop_up) * count + 0.5)
  let entered = vecmax(band_up)
  let entry = vecmin(moments + 1e3 * (1 - band_up))
  if parks >= 1
    let park_first = vecmin(moments + 1e3 * (1 - stop_up))
    let park_second = vecmin(moments + 1e3 * (1 - stop_up * (moments gt park_first)))
    let park_last = vecmax(moments * stop_up)
    let falls = floor(mean(stop_down * (moments gt park_first)) * count + 0.5)
  end
  let above_fall = vecmax(moments * above_down)
  echo regulation bench: at $&time_now s VOUT $&vout_now V with STOP $&stop_high after $&parks parks and $&clock_rises CLKOUT rises

  * Judge the bounds
  if clock_rises >= $max_rises
    echo regulation bench: $&clock_rises CLKOUT rises reached the bound of $max_rises
    break
  end
  if time_now >= 0.999 * run_bound
    echo regulation bench: the run reached its bound of $bound_periods periods at $&time_now s
    break
  end

  * Choose the next pause from the state of STOP
  let cap = 1
  let pause_at = time_now + $running_periods * period
  let watch_rise = 0
  let watch_fall = 0
  let watch_above = 0
  if stop_high = 1
    if parks >= 1
      let settled = time_now ge (park_last + $settle_periods * period - slack)
      if loaded = 1
        if parks >= 1 + $judged_bursts
          if settled = 1
            let decided = 1
            break
          end
        end
      end
      if above_high = 0
        * Wait for a restart after ABOVE's fall while parked
        let restart_by = above_fall + $restart_periods * period
        if time_now >= restart_by - slack
          echo regulation bench: no restart within $restart_periods periods of ABOVE falling at $&above_fall s so no trough
          break
        end
        let pause_at = restart_by
        let watch_fall = 1
      else
        let watch_fall = 1
        let watch_above = 1
        if settled = 0
          * Keep the cap for the peak that follows the park
          let pause_at = park_last + $settle_periods * period
        else
          if loaded = 1
            * Predict VOUT's crossing of the threshold from its droop over the last period
            let back = time_now - period
            let index_back = vecmin(vector(points) + 1e9 * (time lt back))
            if index_back > count - 1
              let index_back = count - 1
            end
            let droop = (vout_wave[index_back] - vout_now) / (time_now - time[index_back])
            let remaining = 1e3
            if droop > 0
              let remaining = (vout_now - threshold) / droop
            end
            if remaining > $guard_periods * period
              * Lift the cap, but pause well before the crossing, since a step may double
              let cap = 0
              let pause_at = time_now + remaining / 4
            else
              let pause_at = time_now + ($guard_periods + $restart_periods) * period
            end
          else
            if droop_from < 0
              * Measure the parked droop over a window of periods, uncapped
              let droop_from = time_now
              let droop_start = vout_now
              let cap = 0
              let pause_at = time_now + $droop_periods * period
            else
              if time_now < droop_from + $droop_periods * period - slack
                let cap = 0
                let pause_at = droop_from + $droop_periods * period
              else
                let droop_rate = (droop_start - vout_now) / (time_now - droop_from)
                if droop_rate < 0
                  let droop_rate = 0
                end
                if entered = 1
                  let peak = vecmax(vout_wave - 10 * (time lt entry))
                end
                echo regulation bench: parked droop $&droop_rate V/s from $&droop_from s and peak $&peak V
                * Step the reference above VOUT, so that ABOVE falls as if VOUT had drooped to it
                let level = vout_now + $reference_step
                alter vreference dc = $&level
                let stepped = 1
                let step_time = time_now
                let step_vout = vout_now
                echo regulation bench: stepped the reference to $&level V at $&time_now s
                let watch_above = 0
                let pause_at = time_now + $restart_periods * period
              end
            end
          end
        end
      end
    end
  else
    * End a loaded run whose last judged park is over, since at a slow corner
    * a park may end before the settling window and its peak lies behind it
    if loaded = 1
      if parks >= 1 + $judged_bursts
        let decided = 1
        break
      end
    end
    if stepped = 1
      if time_now >= step_time + $restart_periods * period - slack
        let decided = 1
        break
      end
      let pause_at = step_time + $restart_periods * period
    else
      let watch_rise = 1
    end
  end

  * Set the cap and the pauses, and resume
  if cap = 1
    unset nostepsizelimit
  else
    set nostepsizelimit
  end
  delete all
  stop when time > $&pause_at
  if watch_rise = 1
    stop when v(stop) > $&half
  end
  if watch_fall = 1
    stop when v(stop) < $&half
  end
  if watch_above = 1
    stop when v(above) < $&half
  end
  resume
end

* Print the figures that the run decided
if $main_run = 1
  let fclk_mhz = 1e-6 / period
  echo \\"fclk_mhz = $&fclk_mhz\\"
end
if parks >= 1
  echo \\"bursts = $&falls\\"
end
if loaded = 0
  if peak > 0
    echo \\"peak_v = $&peak\\"
  end
end
if decided = 1
  if entered = 0
    let decided = 0
    echo regulation bench: VOUT never entered the band so no peak or trough
  end
end
if decided = 1
  if loaded = 1
    let peak_v = vecmax(vout_wave - 10 * (time lt entry))
    let trough_v = vecmin(vout_wave + 10 * (time lt park_first))
    meas tran input_charge integ i(vin) from=$&park_second to=$&park_last
    let pin_uw = -1e6 * supply * input_charge / (park_last - park_second)
    let cycle_us = 1e6 * (park_last - park_second) / ($judged_bursts - 1)
    * Take the output power at the mean VOUT over the same whole burst cycles
    meas tran vout_area integ v(vout) from=$&park_second to=$&park_last
    let vout_mean = vout_area / (park_last - park_second)
    let pout_uw = 1e6 * load_current * vout_mean
    let efficiency_pct = 100 * pout_uw / pin_uw
    * Count the periods pumped in those cycles, and the ripple from the second park on
    let cycled = (moments gt park_second) * (moments le park_last)
    let pumped_periods = floor(mean(clock_up * cycled) * count + 0.5) / ($judged_bursts - 1)
    let steady = time ge park_second
    let ripple_mv = 1e3 * (vecmax(vout_wave - 10 * (1 - steady)) - vecmin(vout_wave + 10 * (1 - steady)))
    echo \\"cycle_us = $&cycle_us\\"
    echo \\"vout_mean_v = $&vout_mean\\"
    echo \\"pout_uw = $&pout_uw\\"
    echo \\"efficiency_pct = $&efficiency_pct\\"
    echo \\"pumped_periods = $&pumped_periods\\"
    echo \\"ripple_mv = $&ripple_mv\\"
    echo \\"peak_v = $&peak_v\\"
    echo \\"trough_v = $&trough_v\\"
    echo \\"pin_uw = $&pin_uw\\"
  else
    * Find the restart after ABOVE's fall, and VOUT's turn upward
    let after = moments gt step_time
    let above_gone = vecmin(moments + 1e3 * (1 - above_down * after))
    let restart = vecmin(moments + 1e3 * (1 - clock_up * (moments gt above_gone)))
    let window = (time gt above_gone) * (time le step_time + $restart_periods * period)
    let lowest = vecmin(vout_wave + 10 * (1 - window))
    let turn = vecmin(time + 1e3 * (1 - window * (vout_wave le lowest)))
    let risen = vecmax(vout_wave * window * (time gt turn)) - lowest
    if restart < 1
      if risen >= $turn_rise
        * Take the dip of the first clock edges too, the drop to the turn beyond the droop
        let restart_ns = 1e9 * (restart - above_gone)
        let turn_ns = 1e9 * (turn - above_gone)
        let droop_part = droop_rate * (turn - above_gone)
        let dip = step_vout - lowest - droop_part
        if dip < 0
          let dip = 0
        end
        let dip_mv = 1e3 * dip
        let trough_v = threshold - droop_part - dip
        echo \\"restart_ns = $&restart_ns\\"
        echo \\"turn_ns = $&turn_ns\\"
        echo \\"dip_mv = $&dip_mv\\"
        echo \\"trough_v = $&trough_v\\"
      else
        echo regulation bench: VOUT did not turn upward within $restart_periods periods of ABOVE falling so no trough
      end
    else
      echo regulation bench: no CLKOUT rise within $restart_periods periods of ABOVE falling so no trough
    end
  end
end

* Count the periods simulated, for doc/runtime.rst
let periods = $probe_count + clock_rises
echo \\"periods = $&periods\\"

* Save the waveform for irolatch.regulation_plot
* The file lands in ngspice's working directory, the run folder. It holds the
* rerun from time 0 to its end, since each resume extends the same plot, or the
* probe alone when no rerun started. Unset both layout variables, so that every
* vector keeps its own time column whatever an earlier line set.
unset wr_singlescale
unset wr_vecnames
wrdata regulation_waveform v(vout) v(stop) v(clkout)
.endc"}
