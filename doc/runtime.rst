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
ngspice on each core, so they stand for the run's CPU time. A run folder
without a ``periods`` line fails the table and ``make test``.

To renew the table below, run ``make test`` or ``signoff run
signoff/pump.toml`` and then ``python3 -m irolatch.runtime --out
doc/runtime_table.rst``.

Bench runs in CI
----------------

The figures come from the .ci/run on a clean clone of 9175870 with an
empty HOME, held to two cores of this machine (``taskset -c 0,1``). signoff
runs two benches at a time. The planted faults ran four copies at once on
the same two cores, so their seconds overstate their CPU time by about 1.6
(2,113 s of runs in 664 s of the faults group).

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
     - 229
     - 0.71
   * - steady, 40 samples at ss_0
     - 40
     - 1991
     - 1194
     - 0.60
   * - steady, 40 samples at ff_75
     - 40
     - 1785
     - 583
     - 0.33
   * - startup, seven corners at 0.40 V
     - 7
     - 539
     - 145
     - 0.27
   * - startup, seven corners at 0.30 V (stretch)
     - 7
     - 522
     - 218
     - 0.42
   * - load, seven corners
     - 7
     - 389
     - 115
     - 0.30
   * - clock, seven corners
     - 7
     - 438
     - 197
     - 0.45
   * - all specification benches
     - 115
     - 5988
     - 2681
     - 0.45
   * - fault cts_tenth_output, load row, seven corners
     - 7
     - 1069
     - 520
     - 0.49
   * - fault cts_tenth_settling, settling row, seven corners
     - 7
     - 1714
     - 842
     - 0.49
   * - fault aux_bulk_ground, self_start row, seven corners
     - 7
     - 889
     - 428
     - 0.48
   * - fault aux_bulk_ground_output, load row, seven corners
     - 7
     - 669
     - 323
     - 0.48
   * - all planted faults
     - 28
     - 4341
     - 2113
     - 0.49

The faulted pumps run longer than the intact one. Switches at a tenth of
their width settle slowly, so the start-up deck needs 190 to 369 periods to
decide the final value, and the load deck 136 to 265. The Monte Carlo is
still two thirds of the specification benches. A period at ss_0 costs about
twice one at ff_75, since the slow corner's edges are long against its
period and take more time points.

The whole table, generated from the same run:

.. include:: runtime_table.rst

Regulation runs
---------------

The regulation rows (doc/regulation.rst) joined CI after the run above.
Their runs were timed first with ``signoff sim signoff/pump.toml regulation
--corner tt_27`` on the extracted pump, two runs at a time on a machine that
also ran CI, on 2026-12-24.

.. list-table::
   :header-rows: 1

   * - Run
     - Periods
     - Seconds
   * - regulation at tt_27, no load, the first burst, 20 parked periods and
       the restart
     - 26
     - 9 to 12
   * - regulation at tt_27 and 100 nA, three bursts
     - 31
     - 15 to 17

In the .ci/run of 66bee1b on two cores they took 11 s and 16 s. The clock
deck's park and restart figures come from the STOP pulse that it already
applied, so its runs kept their 61 to 64 periods. The own tests of
the regulation bench and its plot ran 19 cases in 62 s on the schematic
pump, and ``make controller-bench`` runs in a few seconds.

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
     - 978 s, 754 passed and 4 listed misses
   * - signoff drc, lvs and pex of 64 cells
     - 42 s and 150 s
   * - signoff spec, every bench run above, two at a time
     - 1354 s
   * - signoff faults, eight entries
     - 664 s
   * - the whole .ci/run
     - 40 min 36 s of wall time, 74 min 46 s of user CPU time

That leaves about 19 minutes of the 60 that CI allows. The .ci/run of
66bee1b, with the burst controller, its bench and the regulation rows, took
42 min 22 s on two cores (80 min 40 s of user CPU time), with 1553 s of
spec, 702 s of faults and 1171 s of own tests, 785 passed and 4 listed
misses. Its faults group failed on the controller fault's expected text,
which make's echo of the recipe printed on the clean copy too. The entry now
matches the bench's own message. The .ci/run of
8655301, with the faults planted but before the levers below, took 56 min
34 s, with 1900 s of spec and 1102 s of faults.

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
