Design review findings
======================

This page is the project's table of the faults that the design review of the
plan found in the first version of the architecture of the pump. For each
finding you find the case that fails, how severe it is, how the architecture
now answers it, and the test or run that covers the fix.

None of the pump, its benches or the burst controller is built yet. Where a
test comes with a later part, the row names that part and the row of the
signoff pending list that stands for it, such as ``pump:spec:*`` or
``unbuilt:bench:regulation``. A limit named below is the specification's.

Findings
--------

The first table follows the order of the design review of the plan. The clock
path comes first, then mode changes, then the benches and planted faults,
then the budgets.

.. list-table:: Findings of the design review of the plan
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
     - A schematic bench of the clock path at ss 0 C and ff 75 C in the
       sizing study, then the input_power_fast_hot and load_output rows.
       Comes with the buffers and the pump, pending rows
       ``unbuilt:cell:bootstrap``, ``unbuilt:cell:buffers`` and
       ``pump:spec:*``.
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
       above 0.8 MHz at ss 0 C. Comes with the benches and the ring, pending
       rows ``pump:spec:*`` and ``unbuilt:cell:ring_oscillator``. The same
       tub capacitance enters the bulk-divider ratio alpha, pending row
       ``unbuilt:sizing:alpha``.
   * - O5
     - A body tied to a gate that swings to 2 VIN forward-biases the source
       junction by about 0.8 V. In a 1 um NMOS the body current rose from
       0.33 uA at ss 0 C to 28 uA at ff 75 C, which clamps the boost and
       drives a parasitic NPN into the tub at VOUT.
     - Medium
     - A device whose gate swings beyond the rails has its body tied to its
       source. No forward body bias exceeds VIN.
     - The terminal-voltage bench and the input_power_fast_hot row. Comes
       with the bootstrap cell and the pump, pending rows
       ``unbuilt:cell:bootstrap``, ``unbuilt:cell:pump`` and
       ``pump:spec:*``.
   * - L5
     - EN driven from VOUT, which reaches about 1.58 V at ff 0 C with no
       load, puts the enable stage above the 1.2 V nominal supply of sg13_lv
       devices. A body-biased NAND would also clamp EN through its source
       junction.
     - Medium
     - EN is a logic level in the VIN domain, and the EN devices carry no
       body bias.
     - The terminal-voltage bench at ff 0 C with no load. Comes with the
       ring and the pump, pending rows ``unbuilt:cell:ring_oscillator`` and
       ``unbuilt:cell:pump``.
   * - L1
     - With CLK and CLKB both parked low, nodes P and Q of every stage rest
       at the stage input and charge flows from VOUT back to VIN. Parked at
       1.52 V, the output lost 64 mV in 100 ns at tt 27 C, against 0.1 mV
       with the clocks parked in opposite states.
     - High
     - The ring stops at one fixed phase, with CLK low and CLKB high.
     - The parked-droop bench at 0 and 100 nA and the band of the regulation
       co-simulation. Comes with the ring and the controller, pending rows
       ``unbuilt:cell:ring_oscillator`` and ``unbuilt:bench:regulation``.
   * - P1
     - The first plan sampled the comparator on a slow clock. While the ring
       is stopped, a 1 pF output at 100 nA falls about 0.1 V per
       microsecond, so a single 32 kHz period would cost about 3 V.
     - High
     - The controller restarts the ring as soon as the comparator bit falls,
       without waiting for a clock, and counts its minimum burst on CLK.
     - The regulation co-simulation at 0 and 100 nA. Comes with the
       controller, pending rows ``unbuilt:bench:controller`` and
       ``unbuilt:bench:regulation``.
   * - O3
     - The steady bench started near the final state and stopped on a drift
       test. A pump whose clocks never move keeps its initial output,
       because its switches leak only about 3 pA at ss 0 C, so every broken
       Monte Carlo sample would pass.
     - High
     - Stage nodes and VOUT start at two thirds of their ideal levels, below
       both output limits, so the output has to rise to pass.
     - A test that runs the steady deck with the clocks stopped and expects
       the row to fail. Comes with the steady bench, pending row
       ``pump:spec:*``.
   * - O4
     - settle_us took 90% of the last value of the run as its target, which
       every run reaches before it ends, so a run of 300 us or less could
       never fail the settling row.
     - Medium
     - The final value comes from a steady run in the same deck. A settling
       time beyond the window is not printed, so the row fails.
     - A test with a pump slowed by a large load capacitor that fails the
       settling row by value. Comes with the startup bench, pending row
       ``pump:spec:*``.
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
     - The aux_bulk_ground fault entry. Comes with the planted faults,
       pending rows ``unbuilt:fault:aux_bulk_ground`` and
       ``pump:faults:*``.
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
     - The cts_tenth_settling fault entry and its recorded result. Comes
       with the planted faults and the sizing code, pending rows
       ``unbuilt:fault:cts_tenth_settling`` and ``pump:faults:*``.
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
     - The run-time table at the first full signoff run of the pump. Comes
       with the pump, pending rows ``pump:spec:*`` and ``pump:faults:*``.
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
     - The sizing prediction of power compared with the steady bench at
       tt 27 C and ff 75 C. Comes with the sizing code and the pump, pending
       row ``pump:spec:*``.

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

Cases from the second review of the plan
----------------------------------------

A second reading of the plan against the specification found four more cases.
Nothing was simulated for them. Each sets a rule that the later part must
follow. No part that they concern is built yet.

.. list-table:: Cases from the second review of the plan
   :header-rows: 1
   :widths: 4 38 38 20

   * - No.
     - Case
     - Rule for the later part
     - Status now
   * - 1
     - With the burst controller connected, the pump may never start from
       cold. A controller supplied from VOUT sits at 0 V at start and holds
       EN low. A controller supplied from VIN can power up with its run bit
       at 0, CLK stopped and the comparator bit already low. Every
       specification bench ties EN to VIN and the co-simulation drives EN
       from time zero, so no bench would show it.
     - Replace EN with a STOP input whose low level runs the ring, so that a
       controller without supply lets the pump start. Make the restart
       sensitive to the level of the comparator bit, not to its edge.
       Co-simulate a cold start with the controller output limited to its
       real supply.
     - Not built yet. Carried by ``unbuilt:bench:controller`` and
       ``unbuilt:bench:regulation``.
   * - 2
     - The controller counts CLK, but the pump has no clock output port. A
       co-simulation that reaches CLK by its hierarchical name would pass,
       while a chip team could not connect the counter.
     - Add a buffered clock output port at VIN level to the pump, to its
       layout and to all its views. Connect the controller only through
       ports, with a level shifter where the supplies differ.
     - Not built yet. Carried by ``unbuilt:cell:pump``,
       ``unbuilt:view:symbol`` and ``unbuilt:view:lef``.
   * - 3
     - A single clock cycle lifts a 1 pF output past the top of the
       regulation band. The shortest burst is one full clock, and charge
       sharing through the three stages raises VOUT by about a third of its
       distance to the no-load output, from 1.20 V to about 1.30 V to
       1.33 V, above the 1.26 V edge of the band.
     - Add a reservoir capacitor of about 10 pF at VOUT in the regulated
       system, outside the pump cell. Limit the minimum burst to one clock.
       Judge the band on the peaks and troughs of VOUT.
     - Not built yet. Carried by ``unbuilt:bench:regulation``.
   * - 4
     - The startup run can stop at the 90% crossing before self-start at
       3 VIN is decided. For a final value below 1.33 V the 90% point lies
       below 1.20 V, and at VIN = 0.30 V a final value of 0.98 V stops the
       run at 0.88 V, short of 0.90 V. The stop at 330 us also rejects a
       start at 600 us, which the self_start row allows within 1 ms and 500
       periods.
     - End the run only when both figures are decided. settle_us is decided
       at its crossing or at 330 us. started is decided at 3 VIN, or at the
       earlier of 500 clock periods and 1 ms.
     - Not built yet. Carried by ``pump:spec:*``, since the startup bench
       comes with the pump.
