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

The figures come from the .ci/run on a clean clone of 50fcb05 with an
empty HOME, held to two cores of this machine (``taskset -c 0,1``). Its
decks differ from the committed ones only by the node shunt of
doc/benches.rst, Simulation settings, which moved no run time that a
scratch run could see.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Periods
     - Seconds
     - Seconds a period
   * - steady, seven corners
     - 7
     - 364
     - 256
     - 0.70
   * - steady, 40 samples at ss_0
     - 40
     - 2241
     - 1771
     - 0.79
   * - steady, 40 samples at ff_75
     - 40
     - 1965
     - 778
     - 0.40
   * - startup, seven corners at 0.40 V
     - 7
     - 539
     - 202
     - 0.37
   * - startup, seven corners at 0.30 V (stretch)
     - 7
     - 492
     - 281
     - 0.57
   * - load, seven corners
     - 7
     - 444
     - 174
     - 0.39
   * - clock, seven corners
     - 7
     - 438
     - 191
     - 0.44
   * - all
     - 115
     - 6483
     - 3656
     - 0.56

A period at ss_0 costs about twice one at ff_75, since the slow corner's
edges are long against its period and take more time points. The Monte
Carlo is two thirds of the bench time. The start-up at 0.30 V at ss_0 spent
78 s on a probe of 11 periods at 0.08 MHz and then stopped on 'timestep too
small' (doc/benches.rst, Results).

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
     - 807 s, 724 passed and 4 listed misses
   * - signoff drc, lvs and pex of 64 cells
     - 32 s and 126 s
   * - signoff spec, every bench run above, two at a time
     - 1865 s
   * - signoff faults
     - 10 s
   * - the whole .ci/run
     - 36 min 18 s of wall time, 69 min 37 s of user CPU time

That leaves about 24 minutes of the 60 that CI allows. The rerun of three
Monte Carlo samples after signoff (``make seeded-samples``, doc/benches.rst)
came later and adds three steady runs at ss_0, about two minutes on one
core, which this run did not hold. ``make test`` runs the
own tests two jobs at a time beside signoff, so that neither core waits
while the tests hold one.

Levers
------

The benches fit because of three changes to the decks, measured on the ss_0
steady deck (doc/benches.rst, Simulation settings). The KLU solver halved
the run time with the same figures. Capping the probe's step at 2 ns instead
of 0.5 ns cut a probe that had been a third of the run. A step cap of a
hundredth of the period instead of a two-hundredth cut a fifth, and moved
vout_v by 0.6 mV. The drift rule of 1 mV per 10 periods is judged between
windows of 5 periods, which stops the steady run at about 50 periods
instead of 60 to 67. The start-up deck gives its final value and its 90%
crossing from one run from zero, instead of a final-value run followed by a
start-up run.

No corner or sample was dropped. The clk_short fault came after this run.
Its copy rebuilds the pump's layout in about 4 s and runs LVS on the pump,
and signoff's faults group took 46 s with it on three cores. The other
planted faults of the pump (pending rows ``unbuilt:fault:*``) add bench runs
when they are planted. Each fault entry
repeats its row at every corner, so a faulted pump has to decide its
figure early, as the load deck's early stop and the start-up deck's stall
rule do.
