Run time
========

CI runs ``make test`` on two cores within 60 minutes, and the pump's
specification benches take most of it. This page gives the clock periods and
seconds of every bench run of ``signoff run signoff/pump.toml`` in CI, and
the time of the whole .ci/run. Read it before you add a bench, a corner or a
planted fault that simulates the pump.

How the figures are made
------------------------

Every bench deck prints ``periods``, the CLKOUT (or CLK) periods that its
probe and measured runs simulated. ``make runtime`` runs
``python3 -m irolatch.runtime``, which reads each run folder that signoff
leaves under build/signoff/pump/spec and writes the table to
build/runtime.rst. A run's seconds are the wall time from signoff's writing
of the deck to the last line of its log. signoff runs one single-threaded
ngspice on each core, so they stand for the run's CPU time, except where a
run waited behind another (Bench runs in CI). A run folder
without a ``periods`` line fails the table and ``make test``.

To renew the table below, run ``make test`` or ``signoff run
signoff/pump.toml`` and then ``python3 -m irolatch.runtime --out
doc/runtime_table.rst``.

Bench runs in CI
----------------

The figures come from the .ci/run on a clean clone of f827d07 with an
empty HOME, held to two cores of this machine (``taskset -c 0,1``), on
2026-12-24. Its rows without corners of their own ran at ten corners, the
seven of the specification and fs_0, fs_75 and sf_0, which signoff/pump.toml
adds (doc/crossings.rst). signoff runs two benches at a time. The planted
faults ran four copies at once on the same two cores, so their seconds
overstate their CPU time by about 1.6 (2,484 s of runs in 800 s of the
faults group). The specification benches' 2,602 s of runs took 1,312 s of
the spec group.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Periods
     - Seconds
     - Seconds a period
   * - steady, ten corners
     - 10
     - 463
     - 213
     - 0.46
   * - steady, 40 samples at ss_0
     - 40
     - 1940
     - 908
     - 0.47
   * - steady, 40 samples at ff_75
     - 40
     - 1770
     - 584
     - 0.33
   * - startup, ten corners at 0.40 V
     - 10
     - 753
     - 196
     - 0.26
   * - startup, ten corners at 0.30 V (stretch)
     - 10
     - 788
     - 204
     - 0.26
   * - load, ten corners
     - 10
     - 553
     - 108
     - 0.20
   * - clock, ten corners
     - 10
     - 623
     - 205
     - 0.33
   * - regulation, no load at tt_27, ss_0 and ff_0
     - 3
     - 75
     - 22
     - 0.29
   * - regulation, 100 nA at tt_27, ss_0 and ff_0, and 1 uA at ff_0
     - 4
     - 142
     - 50
     - 0.35
   * - cold_start at tt_27, ss_0 and ff_75
     - 3
     - 333
     - 75
     - 0.23
   * - droop, no load and 100 nA at tt_27, ss_0 and ff_75
     - 6
     - 174
     - 37
     - 0.21
   * - all specification benches
     - 146
     - 7614
     - 2602
     - 0.34
   * - fault cts_tenth_output, load row, ten corners
     - 10
     - 1488
     - 551
     - 0.37
   * - fault cts_tenth_settling, settling row, ten corners
     - 10
     - 2488
     - 958
     - 0.39
   * - fault aux_bulk_ground, self_start row, ten corners
     - 10
     - 1433
     - 539
     - 0.38
   * - fault aux_bulk_ground_output, load row, ten corners
     - 10
     - 1213
     - 436
     - 0.36
   * - all planted faults
     - 40
     - 6622
     - 2484
     - 0.38

The three skewed corners cost 87 s of the spec group and 310 s of the
faults group against the .ci/run of 93a0a8b, which ran the seven corners
alone (1,225 s and 482 s). The faulted pumps run longer than the intact
one. Switches at a tenth of their width settle slowly, so the start-up deck
needs up to 364 periods to decide the final value, and the load deck up to
306. At ss_0 and fs_0 the faulted load run stops early, since its output
falls below the deck's fail level, and at sf_0 it still drifts after 300
periods and prints no output. The Monte Carlo is three fifths of the
specification benches. A period at ss_0 costs more than one at ff_75,
since the slow corner's edges are long against its period and take more
time points.

The regulation, cold-start and droop benches cost 724 periods and 184 s of
runs in all, 7% of the specification benches. The cold start at ss_0 is the
longest of them. The clock deck's park and restart figures come from the
STOP pulse that it already applied, so its runs kept their 61 to 64
periods.

A run's seconds are taken from its deck's time, so a run that waited behind
another of the same signoff command counts the wait too. The seconds of a
single run are therefore rough. The sums above agree with the groups' wall
times on two cores.

The whole table, generated from the same run:

.. include:: runtime_table.rst

Whole CI
--------

.. list-table::
   :header-rows: 1

   * - Part
     - Time on two cores
   * - ``make`` (sizes, layouts, netlists, junctions)
     - about 3 minutes
   * - own tests, ``pytest -q tests``, beside the kit LVS, the layout checks,
       the terminal-voltage bench and signoff
     - 994 s, 971 passed and 4 listed misses
   * - signoff drc, pex and lvs of 64 cells
     - 36 s, 111 s and 111 s
   * - signoff spec, every bench run above, two at a time
     - 1312 s
   * - signoff faults, ten entries
     - 800 s
   * - tests after signoff, the Verilog-A comparison among them
     - 44 s, 40 passed
   * - the whole .ci/run
     - 40 min 34 s of wall time

That leaves about 19 minutes of the 60 that CI allows. The same machine ran
other simulations on its other six cores during the run. The .ci/run of
93a0a8b, at the seven corners before the mend, took 33 min 33 s, and that
of ae29e53, with the clock comparison and the crossings' own tests, 32 min
9 s. The .ci/run of 6a5f4c6, with the regulation, cold-start and droop
rows at their CI corners, took 39 min 54 s on a busier machine, that of
9175870, before the regulation rows, 40 min 36 s (74 min 46 s of user CPU
time), and that of 8655301, with the faults planted but before the levers
below, 56 min 34 s.

Levers
------

The benches fit because of five changes to the decks, measured on signoff's
decks (doc/benches.rst, Simulation settings). The KLU solver halved the run
time with the same figures. Capping the probe's step at 2 ns instead of
0.5 ns cut a probe that had been a third of the run. A step cap of a
hundredth of the period instead of a two-hundredth cut a fifth, and moved
vout_v by 0.6 mV. The drift rule of 1 mV per 10 periods is judged between
windows of 5 periods. The start-up deck gives its final value and its 90%
crossing from one run from zero.

With the planted faults CI ran to 56 minutes, so two more changes came. The
steady and load decks start their stage nodes nearer their settled levels,
which cut 5 to 20 periods a run with the same figures. The pump is
extracted with capacitance only, as the clock generator already was, which
cut 30% to 40% of a run's time and moved vout_v by 0.4 mV at most. No
corner, sample or fault was dropped.

Runs outside CI
---------------

Some runs are too long for CI or gate nothing. You start them by hand, and
their cost is below so that you can plan a review. Each names its run.

.. list-table::
   :header-rows: 1

   * - Run
     - What it runs
     - Time
   * - ``signoff sim signoff/pump_benches.toml steady startup load clock
       regulation cold_start droop`` on f827d07, for ``make datasheet``
     - every bench of the pump at the seven corners and the three skewed
       ones, with the 80-sample Monte Carlo of the steady bench
     - 6 min 9 s on six cores
   * - the two load sweeps of ``make datasheet`` on f827d07
     - ``signoff sim signoff/pump.toml load --samples 0`` at tt_27 and ff_75
       up to 1 uA and at ss_0 up to 200 nA
     - 1 min 26 s on six cores
   * - the reference run of ``python3 -m irolatch.veriloga fit`` on f827d07
     - ``signoff sim signoff/pump.toml steady startup load --corner tt_27
       --samples 0``
     - 17 s on six cores
   * - ``python3 -m irolatch.clock_comparison --jobs 3`` on f827d07
     - 30 signoff sim runs, 36 deck runs and 1778 periods in all
       (doc/clock_comparison.rst)
     - 1 min 40 s on three cores, 238 s of runs
   * - ``python3 -m irolatch.crossings --run --jobs 3`` on f827d07
     - 20 signoff sim runs at the nine crossings, 22 deck runs and 1117
       periods (doc/crossings.rst)
     - 2 min 29 s on three cores, 468 s of runs
   * - ``python3 -m pytest -v tests/outside_ci/test_crossing_runs.py`` on
       f827d07
     - the same 20 runs, one at a time, judged as 105 cases, 89 passed
       and 16 listed misses
     - 7 min 48 s on one core
   * - ``python3 -m pytest -q tests/outside_ci/test_aux_bulk_nmos.py``
     - the NMOS-only auxiliary tie fault on the schematic pump at ss_0 and
       tt_27 (doc/checks.rst)
     - not timed in this run
