Pump benches
============

The pump is judged by three benches on its extracted netlist, with the tub
and well junctions of ``benches/pump_include.py`` attached by hierarchical
name. Each deck measures the clock period on CLKOUT first, then bounds its
runs in clock periods. A figure that a deck cannot decide is not printed, so
its row fails.

.. list-table::
   :header-rows: 1

   * - Bench
     - Start
     - Stop
     - Figures
   * - ``benches/steady.sp``
     - stage nodes and VOUT at two thirds of their ideal levels, VOUT near
       1.07 V, 1 pF at VOUT
     - drift under 1 mV over 10 periods, or no figure after 300 periods
     - vout_v, pin_uw, fclk_mhz
   * - ``benches/startup.sp``
     - first a run from the operating point for the final value, then every
       node at zero and VIN stepped from 0 V with STOP at VSS, no initial
       condition, kick or precharge
     - both figures decided: settle_us at 90% of the final value or none
       after 330 us, started at 3 VIN or 0 after the earlier of 500 periods
       and 1 ms
     - started, start_us, settle_us, final_v, fclk_mhz
   * - ``benches/load.sp``
     - 100 nA sink, every stage node at 27/32 of the steady start, VOUT near
       0.9 V
     - as steady, or early once VOUT sits below 1.00 V and falls over a
       window of 10 periods, which prints vout_v alone
     - vout_v, ripple_mv, efficiency_pct, fclk_mhz

STOP holds the ring for the first 2 ns of the steady, load and final-value
runs, since a ring released from its balanced operating point took more than
10 us of numerical noise to start at ss_0. The start-up run keeps STOP at
VSS throughout. The start-up deck guides its first operating point with
``.nodeset`` instead of ``.ic``, because ngspice would apply an ``.ic`` to
the start-up run too. The start-up run began from VOUT at about 1e-11 V
(``startup bench: start-up run from`` in its log).

Running
-------

``signoff run signoff/pump_benches.toml`` runs signoff/pump.toml with the
three benches added. CI runs signoff/pump.toml alone, since the benches take
about 30 minutes on 8 cores (Run time, below).

Results
-------

Every figure comes from ``signoff run signoff/pump.toml`` with the three
``[[bench]]`` tables that signoff/pump_benches.toml now adds, on the
extracted pump (``parasitics = "rc"``), run on the working tree that was
then committed as 863db73 (build/signoff/pump/spec/values.csv).

.. list-table::
   :header-rows: 1

   * - Row
     - tt_27
     - tt_0
     - tt_75
     - ss_0
     - ss_75
     - ff_0
     - ff_75
     - Limit
   * - vout_v, no load, V
     - 1.426
     - 1.425
     - 1.425
     - 1.399
     - 1.403
     - 1.440
     - 1.430
     - at least 1.20, met
   * - settle_us, us
     - 5.61
     - 8.52
     - 3.13
     - 33.8
     - 7.68
     - 2.98
     - 1.67
     - at most 300, met
   * - started
     - 1
     - 1
     - 1
     - 1
     - 1
     - 1
     - 1
     - 1, met
   * - vout_v at 100 nA, V
     - 1.408
     - 1.402
     - 1.413
     - 1.297
     - 1.374
     - 1.430
     - 1.423
     - at least 1.00, met
   * - pin_uw, no load, uW
     - 1.99
     -
     -
     -
     -
     -
     - 5.62
     - at most 5 at tt_27 and 15 at ff_75, met
   * - ripple_mv at 100 nA, mV
     - 76.7
     - 75.7
     - 70.9
     - 53.5
     - 83.7
     - 73.4
     - 58.4
     - stretch, at most 10, missed
   * - efficiency_pct at 100 nA, %
     - 6.71
     - 8.73
     - 4.58
     - 23.6
     - 9.31
     - 3.76
     - 2.48
     - stretch, at least 30, missed

The 40-sample Monte Carlo of the no-load output gave 1.367 V to 1.476 V at
ss_0 and 1.405 V to 1.450 V at ff_75, against at least 1.12 V. The start-up
at VIN = 0.30 V (stretch) started at six corners, with final values of
1.080 V to 1.100 V and settle_us of 4.99 us to 86.0 us. At ss_0 the ring ran
slower than 0.242 MHz, the slowest clock that the period probe waits for, so
that corner printed no figure. The layout's bounding box is 14,786 um2
against 15,000 um2, and misses the stretch row of 10,000 um2.

The ripple is the peak-to-peak of VOUT over the last 10 periods with 1 pF at
VOUT, so it holds each clock edge's charge step. The efficiency is low
because the clock generator's own power, 1.99 uW at tt_27, is about fourteen times
the 0.14 uW that 100 nA carries at VOUT.

Several runs printed ``Too many iterations without convergence`` and
``tran simulation interrupted``. The deck's pause loop resumes such a run,
and every run above went on to its figures. A second run of the start-up
deck at tt_27 with ``itl4=100`` added gave the same settle_us of 5.605 us.

Checks of the measures
----------------------

Each measure was compared at one point with a second simulation, on the
schematic pump, in scratch runs of the committed decks that are not part of
the test suite.

.. list-table::
   :header-rows: 1

   * - Measure
     - Bench
     - Second simulation
   * - period and pin_uw, tt_27
     - 6.772 MHz, 1.406 uW
     - clock_study path bench, ``--out build/clock_budget/extracted_sizes``,
       6.772 MHz, 1.406 uW
   * - vout_v, tt_27 and ss_0
     - 1.503 V and 1.520 V
     - the same path bench, 1.503 V and 1.520 V
   * - vout_v at 100 nA, ss_0
     - 1.452 V
     - the same path bench's 100 nA run, 1.452 V
   * - settle_us, ss_0, 1.68 MHz
     - 22.86 us
     - ideal-clock pump from zero, tests/test_sizing_predictions.py,
       22.1 us

The ripple and the efficiency were not compared with a second simulation
or a hand calculation. That comparison is still to do.

Tests
-----

tests/test_pump_benches.py runs the decks on the schematic pump at tt_27.

.. list-table::
   :header-rows: 1

   * - Case
     - Expected
   * - steady with STOP held high, so the clocks never run (design review,
       finding O3)
     - no vout_v and no pin_uw
   * - start-up with 1.2 MOhm at VOUT, final value 1.319 V (second review,
       case 4)
     - started 1, settle_us before start_us
   * - start-up with 1 nF at VOUT (design review, finding O4)
     - no settle_us, or one above 300 us

With 1 nF the final-value run does not settle within 300 periods, so the row
fails by a missing figure and not by value. A settle time between 300 us and
330 us needs a final value from a run that lasts longer than the 300
periods of the steady rule, which the plan does not allow.

Run time
--------

The run above took 1753 s for the spec group on 8 cores: 87 steady runs
(7 corners and 80 Monte Carlo samples), 14 start-up runs (7 corners at
0.40 V and 7 at 0.30 V), 7 load runs and 7 clock bench runs. The steady
runs alone took about 19 minutes. Each extracted steady run took 1 to 2
minutes. On CI's 2 cores the group would take about two hours, against the
60 minutes that CI allows. The benches need shorter stop criteria or a
cheaper step before they can run in CI. No run was shortened here.

Terminal voltages
-----------------

``python3 -m irolatch.checks.terminal_voltage extracted --deck
build/terminal_voltage/pump_deck/run.sp --clock clkout`` reran the steady
deck of that signoff run at ff_0, copied from
build/signoff/pump/spec/steady/ff_0, for 60 ring periods with every MOS
node of the extracted pump saved. It judged 120 devices over 52 periods at
10.67 MHz and found 0.675 V at most, across a final PMOS of the clock
generator, from VIN to its boosted gate, against 1.32 V. This run is not in
CI, since the deck exists only after the benches have run.
