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

The figures come from the .ci/run on a clean clone of 93a0a8b with an
empty HOME, held to two cores of this machine (``taskset -c 0,1``), on
2026-12-24. signoff runs two benches at a time. The planted faults ran four
copies at once on the same two cores, so their seconds overstate their CPU
time by about 1.6 (1,516 s of runs in 482 s of the faults group). The
specification benches' 2,436 s of runs took 1,225 s of the spec group.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Periods
     - Seconds
     - Seconds a period
   * - steady, seven corners
     - 7
     - 324
     - 170
     - 0.52
   * - steady, 40 samples at ss_0
     - 40
     - 2036
     - 841
     - 0.41
   * - steady, 40 samples at ff_75
     - 40
     - 1805
     - 642
     - 0.36
   * - startup, seven corners at 0.40 V
     - 7
     - 544
     - 211
     - 0.39
   * - startup, seven corners at 0.30 V (stretch)
     - 7
     - 517
     - 160
     - 0.31
   * - load, seven corners
     - 7
     - 399
     - 86
     - 0.22
   * - clock, seven corners
     - 7
     - 438
     - 149
     - 0.34
   * - regulation, no load at tt_27, ss_0 and ff_0
     - 3
     - 82
     - 24
     - 0.29
   * - regulation, 100 nA at tt_27, ss_0 and ff_0, and 1 uA at ff_0
     - 4
     - 159
     - 49
     - 0.31
   * - cold_start at tt_27, ss_0 and ff_75
     - 3
     - 337
     - 67
     - 0.20
   * - droop, no load and 100 nA at tt_27, ss_0 and ff_75
     - 6
     - 174
     - 37
     - 0.21
   * - all specification benches
     - 131
     - 6815
     - 2436
     - 0.36
   * - fault cts_tenth_output, load row, seven corners
     - 7
     - 1059
     - 356
     - 0.34
   * - fault cts_tenth_settling, settling row, seven corners
     - 7
     - 1699
     - 587
     - 0.35
   * - fault aux_bulk_ground, self_start row, seven corners
     - 7
     - 884
     - 323
     - 0.37
   * - fault aux_bulk_ground_output, load row, seven corners
     - 7
     - 689
     - 250
     - 0.36
   * - all planted faults
     - 28
     - 4331
     - 1516
     - 0.35

The faulted pumps run longer than the intact one. Switches at a tenth of
their width settle slowly, so the start-up deck needs 185 to 364 periods to
decide the final value, and the load deck 136 to 260. At ss_0 the faulted
load run stops after 22 periods, since its output falls below the deck's fail
level. The Monte Carlo is
still three fifths of the specification benches. A period at ss_0 costs
more than one at ff_75, since the slow corner's edges are long against its
period and take more time points.

The regulation, cold-start and droop benches cost 752 periods and 177 s of
runs in all, 7% of the specification benches. The cold start at ss_0 is the longest of
them, 152 periods in 33 s. A droop run with no load at ff_75 takes 2 s.
The clock deck's park and restart figures come from the STOP pulse that it
already applied, so its runs kept their 61 to 64 periods.

A run's seconds are taken from its deck's time, so a run that waited behind
another of the same signoff command counts the wait too. The seconds of a
single run are therefore rough, as the start-up run at ss_0 and 0.30 V
shows, 41 periods in 50 s. The sums above agree with the groups' wall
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
     - 967 s, 861 passed and 4 listed misses
   * - signoff drc, pex and lvs of 64 cells
     - 35 s, 77 s and 77 s
   * - signoff spec, every bench run above, two at a time
     - 1225 s
   * - signoff faults, ten entries
     - 482 s
   * - tests after signoff, the Verilog-A comparison among them
     - 42 s, 40 passed
   * - the whole .ci/run
     - 33 min 33 s of wall time

That leaves about 26 minutes of the 60 that CI allows. The same machine ran
other simulations on its other six cores during the run. Earlier runs took
longer. The .ci/run of 6a5f4c6, with the regulation, cold-start and droop
rows at their CI corners, took 39 min 54 s, with 1409 s of spec, 633 s of
faults and 1139 s of own tests, 803 passed and 4 listed misses. The .ci/run
of 9175870, before the regulation rows, took 40 min 36 s (74 min 46 s of
user CPU time), and that of 8655301, with the faults planted but before the
levers below, 56 min 34 s.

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
       regulation cold_start droop`` on a29e296, for ``make datasheet``
     - every bench of the pump at the seven corners, with the 80-sample
       Monte Carlo of the steady bench
     - 10 min 27 s on six cores
   * - the two load sweeps of ``make datasheet`` on a29e296
     - ``signoff sim signoff/pump.toml load --samples 0`` at tt_27 and ff_75
       up to 1 uA and at ss_0 up to 200 nA
     - 2 min 11 s on six cores
   * - ``python3 -m irolatch.clock_comparison --jobs 3`` on 93a0a8b
     - 30 signoff sim runs, 36 deck runs and 1798 periods in all
       (doc/clock_comparison.rst)
     - 1 min 39 s on three cores, 241 s of runs
   * - ``python3 -m irolatch.crossings --run --jobs 3`` on 93a0a8b
     - 28 signoff sim runs at the twelve crossings, 1444 periods
       (doc/crossings.rst)
     - 3 min 6 s on three cores, 540 s of runs
   * - ``python3 -m pytest -v tests/outside_ci/test_crossing_runs.py`` on
       93a0a8b with the crossings' code uncommitted
     - the same 28 runs, one at a time, judged as 138 cases, 117 passed
       and 21 listed misses
     - 9 min 3 s on one core
   * - ``python3 -m pytest -q tests/outside_ci/test_aux_bulk_nmos.py``
     - the NMOS-only auxiliary tie fault on the schematic pump at ss_0 and
       tt_27 (doc/checks.rst)
     - not timed in this run
