Design review findings
======================

This page is the project's table of the faults that four reviews of the plan
found in the architecture of the pump. For each finding you find the case that
fails, how severe it is, how the architecture now answers it, and the test or
run that covers the fix.

The pump, its specification benches, the burst controller and the
regulation benches are built and run in CI. Where a test comes with a
later part, the row
names that part and the row of the signoff pending list that stands for it,
such as ``unbuilt:view:lef``. A limit named below is the specification's.

Findings
--------

The table follows the order of the reviews. The first review comes first,
with the clock path, mode changes, benches and planted faults, and budgets.
The four cases of the second review (S1 to S4), the five findings of the
third review (R1 to R5) and the five of the fourth (F1 to F5) follow. The second review simulated nothing. The third
review ran short schematic simulations with ideal clocks at the landed switch
sizes (10 um switches, 1 um auxiliary devices, 0.13 um channels, the kit's
isolbox on every tub).

.. list-table:: Findings of the reviews of the plan
   :header-rows: 1
   :widths: 8 32 8 26 26

   * - Code
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - O1
     - The bootstrap driver fed only the phase generator, and the buffers
       behind it ran from VIN, so the gates of the final drivers swung only
       0 V to 0.40 V. Drivers wide enough for ss 0 C add about 0.65 pF and
       raise the power at ff 75 C to about 18 uW, over the specification's
       15 uW.
     - High
     - The last stage of each tapered buffer is a bootstrap cell, so the
       gates of the final drivers swing near 2 VIN.
     - The clock-path bench (``python3 -m irolatch.clock_study path``)
       drives the pump through a bootstrap last stage at ss 0 C, tt 27 C and
       ff 75 C and meets its swing, duty, edge, output and power targets
       (doc/clock_study.rst). The cell's own transient test with 20 fF loads
       stays as the listed miss ``miss:bootstrap_swing``. The
       input_power_fast_hot and load_output rows hold on the extracted pump
       in CI (doc/benches.rst). The buffers block draws
       the bootstrap last stage (tests/test_buffers.py). On the extracted
       clockgen block the clock_swing row holds at the seven corners, 97.5%
       to 99.8% against 95% (``signoff run signoff/pump.toml``,
       doc/clock_study.rst, Extraction), with 6 um last-stage capacitors and
       a 3 um final NMOS.
   * - O2, B2, L2
     - With dynamic body bias each ring node carries a tub and an n-well
       junction of a few femtofarads. At 3 fF per node a minimum ring at
       ss 0 C slowed from 1.05 MHz to 0.42 MHz, and a pump clocked at
       0.4 MHz gave 0.88 V at 100 nA, below the specification's 1.0 V.
       Magic does not extract these junctions, so signoff alone would pass
       a row that the silicon fails.
     - High
     - Every bench attaches the kit's tub and n-well junction models at
       their drawn sizes to the tub and well nets of the extracted pump, at
       every corner and Monte Carlo sample. The sizing study picks the body
       bias of the ring with the junctions in place.
     - The junction include, with a test that compares its capacitance at
       one bias with a calculation from the isolbox model, and fclk_mhz
       above 0.8 MHz at ss 0 C. The clock_frequency row of the clockgen
       block, with its junctions attached, holds on the extracted block at
       the seven corners (1.40 MHz at ss 0 C, 15.3 MHz at ff 75 C, inside
       0.484 MHz to 74.9 MHz). The pump's benches attach the same
       include on the extracted pump at every corner and sample. The clock
       study ran every body option with the drawn junctions and chose tied
       bodies on 0.5 um channels (doc/clock_study.rst). The tub capacitance
       enters alpha in doc/sizing.rst.
   * - O5
     - A body tied to a gate that swings to 2 VIN forward-biases the source
       junction by about 0.8 V. In a 1 um NMOS the body current rose from
       0.33 uA at ss 0 C to 28 uA at ff 75 C, which clamps the boost and
       drives a parasitic NPN into the tub at VOUT.
     - Medium
     - A device whose gate swings beyond the rails has its body tied to its
       source. No forward body bias exceeds VIN.
     - The bootstrap cell ties the n-well of PB1 and PB2 to T1 and the
       p-well of NB1 and NB3 to T2, the sources of the devices whose gates
       swing beyond the rails (tests/test_bootstrap.py checks the netlist).
       The final pair and the phase generator's first stage keep their
       bodies on their sources too. ``make terminal-voltage`` runs the clock
       path into the pump at ff 0 C and finds 0.713 V at most across two
       terminals of any device, against 1.32 V (doc/checks.rst).
       ``make terminal-voltage-extracted`` reruns signoff's ff 0 C clock
       bench on the extracted clock generator and pump and finds 0.679 V
       (doc/clock_study.rst, Extraction), and the same command on the
       extracted pump's steady deck at ff 0 C judges the pump's devices too
       (doc/benches.rst, Terminal voltages). The input_power_fast_hot row
       holds on the extracted pump in CI.
   * - L5
     - EN driven from VOUT, which reaches about 1.58 V at ff 0 C with no
       load, puts the enable stage above the 1.2 V nominal supply of sg13_lv
       devices. A body-biased NAND would also clamp EN through its source
       junction.
     - Medium
     - The ring's control input, now STOP (case S1), is a logic level in the
       VIN domain. No body is tied to it.
     - ``make terminal-voltage`` at ff 0 C with no load and STOP at VSS
       finds 0.713 V at most across two terminals of any device of the clock
       path and the pump, against 1.32 V (doc/checks.rst). The STOP devices
       carry no body bias. The clock_parked row judges STOP high on the
       extracted clockgen block at the seven corners, and
       ``make terminal-voltage-extracted`` finds 0.679 V at most in the
       extracted clock generator at ff 0 C.
   * - L1
     - With CLK and CLKB both parked low, nodes P and Q of every stage rest
       at the stage input and charge flows from VOUT back to VIN. Parked at
       1.52 V, the output lost 64 mV in 100 ns at tt 27 C, against 0.1 mV
       with the clocks parked in opposite states.
     - High
     - The ring stops at one fixed phase, with CLK low and CLKB high.
     - The clock_parked row of the clockgen block holds on the extracted
       block at all seven corners. STOP high parks CLK low and CLKB high
       within 5 periods and the clock returns within 5 periods
       (benches/clock.sp). The rows parked_clocks and parked_clocks_load
       judge CLK low and CLKB high on the extracted pump while it is parked
       from the band top, and the parked-droop bench gives 0.83 mV/us at
       most with no load at the seven corners. A copy parked with both
       clocks low (tests/faults/clocks_parked_low.patch, tests/test_droop.py)
       droops 9.61 mV/us against 0.011 mV/us at tt 27 C. In this latched
       pump most of that is a one-time dip of 31 mV, not a lasting
       backflow (doc/regulation.rst, Parked droop). The regulation rows hold
       the band on the extracted pump, at 0 and 100 nA (doc/regulation.rst).
   * - P1
     - The first plan sampled the comparator on a slow clock. While the ring
       is stopped, a 1 pF output at 100 nA falls about 0.1 V per
       microsecond, so a single 32 kHz period would cost about 3 V.
     - High
     - The controller restarts the ring as soon as the comparator bit falls,
       without waiting for a clock, and counts its minimum burst on CLK.
     - The controller drops STOP as soon as ABOVE falls and counts its
       minimum burst on CLKOUT (rtl/burst_controller.v). Its Icarus bench
       checks the restart without a clock edge at every phase, and the
       planted fault controller_clock_restart, which restarts only on a
       clock edge, fails it. The regulation rows hold the band at the
       seven corners, at 0 and 100 nA, with the parked droop at 100 nA at
       6.97 mV/us at most (doc/regulation.rst).
   * - O3
     - The steady bench started near the final state and stopped on a drift
       test. A pump whose clocks never move keeps its initial output,
       because its switches leak only about 3 pA at ss 0 C, so every broken
       Monte Carlo sample would pass.
     - High
     - VOUT starts at two thirds of its ideal level, below both output
       limits, so the output has to rise to pass. The stage nodes start at
       seven eighths of theirs, below VOUT's start at the last stage, which
       shortens the run (doc/benches.rst, Simulation settings).
     - tests/test_pump_benches.py runs the steady deck with STOP held high,
       so the clocks never run, and the deck prints no vout_v and no
       pin_uw. The steady bench runs in CI at every corner and sample.
   * - O4
     - settle_us took 90% of the last value of the run as its target, which
       every run reaches before it ends, so a run of 300 us or less could
       never fail the settling row.
     - Medium
     - The final value comes from a steady run in the same deck. A settling
       time beyond the window is not printed, so the row fails.
     - tests/test_pump_benches.py slows the start-up deck with 1 nF at VOUT
       at ss_0. The deck finds VOUT still below 90% of its later window mean
       at 330 us and prints settle_us as the bound of 330 us, which fails the
       row by value (doc/benches.rst).
   * - L3
     - With only the NMOS bulk ties grounded, the pump still reached 3 VIN
       at 50 us and 1.53 V. With the PMOS ties grounded too, VOUT stuck at
       0.69 V, but the plan voided such a run, and signoff counts a voided
       run as no catch.
     - High
     - The fault straps every NMOS and PMOS auxiliary tie to VSS. The
       self_start row reads the figure started, which prints 0 for a pump
       that runs but never reaches 3 VIN. The NMOS-only case is run once and,
       if it passes, stays as a listed miss.
     - The aux_bulk_ground fault entry, in the .ci/run of 9175870.
       Its patch ties the tie terminal of every auxiliary device to VSS. The
       pump still starts at all seven corners (final value 1.443 V at ss_0),
       because a tie on VSS pulls the bulk only while its switch conducts,
       so the row stays pending as ``pump:faults:aux_bulk_ground``. The
       project's own entry aux_bulk_ground_output catches the same patch on
       the load row, 0.847 V at ss_0. tests/test_startup_rule.py shows the
       start-up deck deciding started = 0 for a pump that stalls under 3 VIN.
       The NMOS-only case starts at ss_0 and tt_27 and is the listed miss
       ``miss:aux_bulk_ground_nmos_only`` (doc/checks.rst).
   * - B3, L4
     - With ideal clocks at 1.2 MHz and ss 0 C, a pump with its switches cut
       to a tenth settled in 135 us to 138 us, well inside the
       specification's 300 us. The settling row would catch it only below
       about 0.54 MHz, where the load row fails already, and a tenth of a
       1 um auxiliary device is below the 0.15 um minimum width.
     - High
     - The design is not slowed to catch it. The patch cuts the CTS widths
       only, the sizing code predicts the settling time of the faulted pump,
       and if the run confirms it the entry stays as a listed miss.
     - The sizing predicts 70.5 us for the pump with CTS widths cut to a
       tenth at ss 0 C and 1.68 MHz, and the ideal-clock pump took 85.5 us
       (doc/sizing.rst), so the settling row will not catch the fault. The
       cts_tenth_settling fault entry confirms it on the extracted pump in
       the .ci/run of 9175870: 159.6 us at ss_0, the slowest corner.
       It stays pending as ``pump:faults:cts_tenth_settling``.
   * - B1
     - One deck serves all seven corners, so a fixed 300 us startup run at
       ff 75 C spans 20,000 to 24,000 clock periods, about 2,600 CPU
       seconds. The plan's per-run figures already filled 38 minutes on two
       cores, with nothing left for DRC, LVS, extraction, the co-simulation
       or the KLayout LVS of the pump.
     - High
     - Every bench stops on its own criterion with a bound counted in clock
       periods. The cost per period of the extracted netlist is measured,
       and the project's run-time table lists runs, periods and CPU seconds
       for every bench and fault.
     - doc/runtime.rst gives the periods and seconds of every bench run of
       the signoff run in CI and the whole .ci/run time on two cores,
       with the runs of the planted faults.
   * - B4
     - The plan budgeted 2 pF of switched capacitance at tt 27 C and 1.5 pF
       at ff 75 C for the same netlist. With 2 pF and 10% more MIM
       capacitance, ff 75 C draws 17.6 uW before leakage, and no limit held
       the fast-corner frequency, where an unloaded minimum ring ran at
       162 MHz.
     - Medium
     - One switched capacitance of at most 1.2 pF, bootstrap capacitors
       included, serves both power rows. fclk_mhz stays below 60 MHz at
       ff 75 C.
     - The clock-path bench draws 0.98 uW at tt 27 C and 3.17 uW at
       ff 75 C, where the whole pump switches 1.18 pF per period, inside the
       1.2 pF budget (doc/clock_study.rst). The ring runs at 16.7 MHz at
       ff 75 C. The sizing's power prediction is compared with the ideal-clock
       pump (doc/sizing.rst). The steady bench gives the input power of the
       extracted pump at tt 27 C and ff 75 C in CI (doc/benches.rst).
   * - S1
     - With EN high to run, an unpowered burst controller holds the pump
       off at cold start. A controller on VOUT outputs 0 V at start, and one
       on VIN can power up with its run bit low. Every specification bench
       ties EN high, so no bench would show it.
     - High
     - The input becomes STOP, whose low level runs the ring, and the
       controller's restart is level-sensitive. The co-simulation limits the
       controller's output to its real supply from a cold start.
     - The controller's Icarus bench powers it up in all eight states and
       finds STOP low whenever ABOVE is low. The regulation bench drives
       STOP at VIN times the controller's output, so a dead VIN drives
       nothing. benches/cold_start.sp steps VIN from 0 V with every node at
       zero, and VOUT enters the band at every corner, in 101.7 us at
       ss 0 C at worst (rows cold_start and cold_start_time, doc/regulation.rst).
       A cold start with STOP held at VIN prints started 0
       (tests/test_cold_start.py).
   * - S2
     - The controller counts its minimum burst on the clock, but the pump had
       no clock port. A bench that reaches CLK by its hierarchical name would
       pass while a chip team could not connect the counter.
     - Medium
     - A buffered CLKOUT port at VIN level, hung on the ring, in the layout
       and every view.
     - LVS of the pump with CLKOUT, and a co-simulation that reaches the
       controller only through ports. The clockgen block carries CLKOUT as a
       port, hung on the ring's R1 inside the buffers block, and passes LVS
       with it (signoff run, kit LVS). The pump carries CLKOUT as a port and
       passes LVS, and the regulation bench reaches the controller through
       STOP and CLKOUT only. The symbol and the LEF are pending rows
       ``unbuilt:view:symbol`` and ``unbuilt:view:lef``.
   * - S3
     - One clock lifts a 1 pF output by about a third of its gap to the
       no-load output, from 1.20 V to about 1.30 V, past the 1.26 V top of
       the regulation band.
     - High
     - A reservoir capacitor of about 10 pF at VOUT outside the pump cell, a
       one-clock minimum burst, and the band judged on the peaks and troughs
       of VOUT.
     - The sizing chose a 13 pF reservoir and a one-clock minimum burst,
       and the regulation rows judge the peaks and troughs. Over the seven
       corners the highest peak is 1.204 V at ff 75 C and 100 nA and the
       lowest trough 1.159 V at ss 0 C and 100 nA, so a burst lifts VOUT
       from the threshold of 1.165 V by 39 mV at most
       (doc/regulation.rst).
   * - S4
     - The startup run ended at the 90% crossing. For a final value below
       1.33 V that stops the run before 3 VIN, so started reads 0. At
       VIN = 0.30 V a final value of 0.98 V stops the run at 0.88 V.
     - High
     - The run ends only when both figures are decided. settle_us is decided
       at its crossing or at 330 us, started at 3 VIN or at the earlier of
       500 clock periods and 1 ms.
     - tests/test_pump_benches.py loads the start-up deck with 1.2 MOhm, so
       that the final value is 1.319 V, and the deck prints started 1.
   * - R1
     - At ss 0 C the switches conduct in weak inversion with a gate drive
       equal to the clock swing. A 10 um PMOS passes 354, 191 and 103 nA at
       0.40, 0.38 and 0.36 V. At 0.8 MHz and 100 nA the output was 1.167 V at
       full swing, 0.864 V and falling at 98.5% swing, and 0.008 V at 95%
       swing, while the first draft of the clock rows accepted 90% swing.
     - High
     - The sizing proves the 100 nA row at ss 0 C at the worst clock that the
       clock generator's rows allow (lowest frequency, lowest swing, duty at
       either limit) with 1.5 times current margin, mainly by wider
       switches. The clock rows take the swing that the sizing assumed, and
       the power at ff 75 C is checked again with the wider switches.
     - The sizing's worst-clock case held 1.212 V at 0.484 MHz, 0.38 V swing
       and duty 0.45 and 0.55 (tests/test_sizing_predictions.py), with 1.5 um
       and 15 um switches of 0.35 um and 0.26 um. The load_output row holds
       on the extracted pump at every corner in CI (doc/benches.rst).
   * - R2
     - With CTS widths cut to a tenth, the load run at ss 0 C fell to 0.33 V
       in 10 periods and ngspice aborted at 14.8 us with 'timestep too small'
       at a tub node. A forward-biased isolbox rings by about 230 nA above
       0.36 V. The fault fails only at ss 0 C, where the run crashes, and
       signoff counts a crash as no catch.
     - High
     - A bench stops and prints its figure once its failure is decided,
       before the tubs forward-bias. The tub ring net (VOUT or the stage's
       own output) is chosen from a start-up and an overload run. The
       model's limit is a known gap of the flow.
     - The tub rings are on VOUT, chosen from the start-up and overload runs
       of ``python3 -m irolatch.ideal_pump study c`` (doc/sizing.rst).
       tests/test_pump_benches.py cuts the schematic pump's switches to a
       tenth and runs the load deck at ss_0, which stops once VOUT is below
       1.00 V and falling and prints vout_v of 0.792 V without an abort. The
       cts_tenth_output fault entry does the same on the extracted pump in
       the .ci/run of 9175870: 0.610 V at ss_0 after 22 periods, with
       no abort.
   * - R3
     - The ring spreads 64 to 79 times from ss 0 C to ff 75 C, not 50. A rerun
       of the plan's static-forward-biased ring gave 1.47 MHz and 93.8 MHz,
       and a STOP NOR whose STOP PMOS is as wide as the others gave 79 times.
       A ring at 0.8 MHz at ss 0 C then runs at 63 MHz at ff 75 C, and 66 MHz
       with 1.2 pF switched draws about 16.2 uW against the specification's
       15 uW.
     - High
     - The spread is corrected in the plan. The STOP NOR and the CLKOUT load
       are part of the clock study and the frequency prediction, the STOP
       devices may take a static bias from the rails, and the window's lower
       bound drops through R1's sizing until it exceeds the spread with
       margin.
     - The clock study found the spread to follow the channel length. A
       tied ring of 0.5 um devices with its STOP NOR, CLKOUT buffer and the
       path runs at 1.675 MHz and 16.73 MHz, a spread of 10, inside the
       sizing's window of 0.484 MHz to 105 MHz (doc/clock_study.rst). The
       clock generator's frequency row holds on the extracted block at the
       seven corners in CI.
   * - R4
     - If the build regenerates the committed sizes file, [[rebuilt]]
       compares it with itself, and in a fault's copy the build overwrites
       the patched CTS widths.
     - Medium
     - ``make sizes`` writes build/sizes.py and [[rebuilt]] compares it with
       the committed irolatch/sizes.py. The build of layouts and netlists
       never regenerates sizes.
     - [[rebuilt]] compares build/sizes.py with irolatch/sizes.py. The CTS
       fault entries build their copy with ``make gds cells junctions``,
       which never writes the sizes file, so the patched widths reach the
       layout, the netlists and the bench junctions.
   * - R5
     - The controller's supply was not stated. A controller in 1.2 V logic on
       VOUT has its input threshold near 0.6 V and never sees the 0.4 V
       CLKOUT, so its one-clock burst never ends and the rail runs to about
       1.55 V. It would also drive the VIN-domain STOP at VOUT level.
     - Medium
     - The controller runs from VIN. The comparator carries VOUT's state into
       the VIN domain, and the co-simulation bridges switch at VIN / 2.
     - The controller runs from VIN in benches/regulation.sp, whose bridges
       compare ABOVE and CLKOUT with VIN / 2 and drive STOP at VIN. The
       controller reaches the pump only through STOP and CLKOUT, and the
       band holds at the seven corners (doc/regulation.rst).
   * - F1
     - With no load VOUT falls after a park only by leakage, so the next
       park lasts about 1,250 periods at tt 27 C and 19,600 at ss 0 C. A
       bench that stops when the first park begins never sees a trough, and
       a controller that never restarts would pass.
     - High
     - The no-load row is judged on the peak of the first burst from below,
       and its trough on the parked droop rate and the measured restart
       latency. The parked-droop run is bounded by a window counted in the
       periods measured before the park.
     - benches/regulation.sp measures the droop over 20 parked periods and
       then steps its reference above VOUT to measure the restart.
       tests/test_regulation.py patches the controller so that it never
       restarts after its first park, and the deck prints no trough at 0 and
       100 nA.
   * - F2
     - At 100 nA one burst cycle costs 2 to 33 clock periods of simulation,
       and ten bursts a run at seven corners would not fit CI beside the
       specification benches.
     - High
     - No step cap while STOP is high, two or three bursts after entering
       the band, the CI rows at tt 27 C, ss 0 C and ff 0 C, and every run's
       periods and seconds in doc/runtime.rst before the rows join CI.
     - The loaded run stops after three bursts and lifts the step cap
       while the ring is parked. CI runs the band at tt 27 C, ss 0 C and
       ff 0 C, and signoff/pump_benches.toml the seven corners outside CI.
       A loaded run took 25 to 62 periods and a cold start 78 to 152,
       and every regulation, cold-start and droop run's periods and
       seconds stand in doc/runtime.rst.
   * - F3
     - The clock_parked row allowed 5 periods each way. A one-clock burst
       and a 5-period park at ff 0 C and a 5-period restart at ss 0 C and
       100 nA need 128 mV of a 120 mV band.
     - Medium
     - The clock bench measures the park and restart latencies, with rows
       that the band allows, and the sizing code sizes the reservoir and the
       threshold from them.
     - The clock rows clock_park_rises, clock_park_time and clock_restart
       hold on the extracted clock generator at all seven corners. The
       sizing chose 13 pF and 1.165 V for a rise of 82.6 mV and a droop of
       13.3 mV (doc/regulation.rst). The band rows hold at ss 0 C and
       ff 0 C in CI, and at the seven corners outside CI.
   * - F4
     - At tt 27 C the pump and its clock path switch about 1.84 pF per
       period, which caps the efficiency under regulation near 38%, against
       the 30% stretch row and a 35% goal.
     - Medium
     - The efficiency figure is set against this cap, and the switched
       capacitance is the lever.
     - Under regulation at 100 nA the efficiency is 33.8% to 40.0% over
       the seven corners, against 2.5% to 24.1% free running, and 39.4% to
       41.0% at 1 uA where the free-running output clears 1.26 V. A hand
       calculation from the input charge per burst gives 35.2% against
       39.0% at tt 27 C (doc/regulation.rst). The switched-capacitance
       attempt took the driver's capacitors to 3.5 um and saved 22 fF, and
       the clock sizes cannot reach 1.2 pF (doc/pump_attempts.rst).
   * - F5
     - The ripple under burst control is at least the net rise of one
       burst, about 15 mV into 11 pF, so the 10 mV stretch row would need 40
       to 70 pF for bursts of two or three periods.
     - Low
     - The ripple under regulation is reported against the pumped periods
       per burst, the reservoir is sized by the band, and the stretch row
       stays printed as missed with this reason.
     - The regulation bench prints the ripple and the pumped periods a
       burst. With the 13 pF reservoir the ripple at 100 nA is 15.7 mV at
       ss 0 C, with 4 pumped periods, to 42.9 mV at ff 75 C, with 3, and
       the stretch row regulation_ripple stays printed as missed
       (doc/regulation.rst, Ripple under regulation).

What the reviewers found sound
------------------------------

The reviewers found these parts of the plan sound.

- The cross clocks on the latched stage, and the swapped clock order from one
  stage to the next.
- The PMOS auxiliary device that ties the n-well to the higher terminal.
- The floating NMOS bulk, which its tub capacitance to VOUT keeps near the
  lower terminal.
- The tub bias at VOUT, both in steady state and during start-up, with less
  than 1 pA per tub at 0 C.
- The leakage of the off switches at ff 75 C.
- The voltages inside the pump at an output of 1.6 V.
- The start-up from zero at 0.40 V and ss 0 C, in 29 us with ideal clocks.
- The restart after a park.
- The kit's mismatch libraries for the Monte Carlo runs.
- How netgen reports a short from CLK to CLKB.
- The geometry check of the guard ring.
- The leakage of the isolbox.
- The area limit of 15,000 um2. The stretch limit of 10,000 um2 is tight.

The third review also found these sound: the steady stop rule (46 to 53
periods at ss 0 C and ff 75 C), the pump's own switched capacitance (0.45 pF,
4.4 uW at 60 MHz), start-up from zero with the isolbox, parking with CLK low
and CLKB high, restart, the STOP sense at cold start, and the hierarchical
attachment of junctions. It adds that the CI budget holds only if the
extracted pump costs less than about 0.3 s of CPU per clock period.
