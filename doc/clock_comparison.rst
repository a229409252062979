Clock comparison bench
======================

The pump's clock generator drives its three latched stages with two cross
clocks, CLK and CLKB, which switch together. This bench drives the same three
stages and the same capacitor array with bench clocks of the same frequency
and swing, which do not overlap. The time between one clock's fall and the
other's rise, the dead time, is swept over 0, 2, 5 and 10% of the period. You
use it to see what the own clocks cost against ideal ones, and what a dead
time does to a latched stage. It gates nothing. signoff/pump.toml has no row
for it and CI does not run it.

The bench clocks are two PULSE sources of ngspice, not transistors. They have
no clock generator behind them and no supply of their own, so the bench
reports their power apart from VIN's.

The bench
---------

``benches/clock_comparison.sp`` wires the stages as ``cells/pump.spice``
does, without clockgen, in a subcircuit ``pump_stages`` of its own, so that
the load bench's initial conditions reach the same nodes.

.. list-table::
   :header-rows: 1

   * - Element
     - Nodes
     - Value
   * - three ``cts_pair`` stages and ``cap_array``
     - VIN to VOUT, bottom plates of P1, Q2 and P3 on CLK, of Q1, P2 and Q3
       on CLKB
     - the extracted library cells (Netlist, below)
   * - Vin
     - vin
     - ``vdd`` of the corner, 0.40 V
   * - Vclk, Vclkb
     - clk, clkb
     - PULSE from 0 V to ``swing``, ``fclk``, 1 ns edges, dead time
       ``dead`` of the period at half the swing. CLKB starts high and CLK low,
       where STOP parks the own clocks, and CLKB falls first at 2 ns
   * - Cload, Iload
     - vout
     - 1 pF and ``iload``, 100 nA unless ``--at iload=`` sets it
   * - junctions
     - the tubs and n-wells of the three stages
     - ``build/clock_comparison/junctions.spice``, written by
       ``benches/clock_comparison_include.py``. The capacitor array has none,
       and the clock generator's are left out

A dead time holds both clocks low. The deck starts and stops as the load
deck does. It starts VOUT near 0.9 V and the stage nodes at three quarters of
their ideal levels, and stops when VOUT drifts less than 0.5 mV between two
windows of 5 periods, or after 300 periods. It takes the period from the
bench clock, so it needs no probe run.

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - vout_v, ripple_mv
     - mean and peak-to-peak of VOUT over the last 5 whole periods
   * - pin_uw
     - power from VIN, which feeds only the first stage
   * - clock_uw
     - power that the two clock sources deliver, each its voltage times its
       current
   * - clock_vin_uw
     - the charge that each source delivers from the start of its rise to the
       start of its fall, when a driver's pull-up would conduct, times VIN
   * - efficiency_vin_pct, efficiency_vin_clocks_pct,
       efficiency_vin_drivers_pct
     - VOUT times the load current over pin_uw, over pin_uw plus clock_uw, and
       over pin_uw plus clock_vin_uw
   * - fclk_mhz, swing_v, dead_share, load_a
     - the clock and load that the run took, which the generator checks
       against the point that it asked for
   * - periods
     - bench clock periods simulated, for doc/runtime.rst

An ideal source takes back on its fall the energy that it put into a
capacitance on its rise, so clock_uw leaves out the C V^2 f that real drivers
pay. The own clocks draw from VIN, so the fair comparison is with the power
from VIN and the clocks. clock_vin_uw is the least that drivers fed from VIN
would draw, with no pre-driver, no shoot-through and no ring. The efficiency
from VIN alone counts no clock power at all and comes out above 100%. The
tables give it because the issue asks for it.

Netlist
-------

signoff's extracted pump, as the own runs' ``netlists/pump.spice`` holds
it, is one flat subcircuit ``pump`` with no ``cts_pair`` or ``cap_array``
inside. A run of ``signoff sim signoff/clock_comparison.toml clock_comparison
--corner tt_27`` showed that signoff gives the deck the library cells
``cts_pair`` and ``cap_array`` instead, each extracted alone with capacitance
only, as the run's cells.spice shows. The bench therefore runs on the
extracted stages and array, not on the extracted pump. The own clocks'
figures come from the extracted pump.

The wires that join the parts exist only in the pump's extraction. A scratch
sum of each net's wiring capacitance in the two extractions of this run
(``own_tt_27_load/netlists/pump.spice`` against the cells of
``bench_tt_27_dead_0_load/netlists``) gave these differences.

.. list-table::
   :header-rows: 1

   * - Nets
     - Extracted pump
     - Cells extracted alone
     - Effect on the comparison
   * - P1 to Q3
     - 59.7 fF to 76.1 fF
     - 54.7 fF to 64.6 fF
     - the bench's stage nodes carry 5 fF to 12 fF less, which by the output
       equation of doc/sizing.rst (How it chooses, The output equation)
       raises its no-load output by about 6 mV
   * - CLK, CLKB
     - 150.0 fF, 148.7 fF
     - 169.5 fF, 159.8 fF
     - the bench's clocks carry 31 fF more, about 0.03 uW of clock_vin_uw
       at tt_27

Both differences are small against the gaps in the results. Neither is
removed, and a bench on the pump's own extraction would need the clock
generator's devices cut out of the flat netlist.

Running
-------

Run ``python3 -m irolatch.clock_comparison`` from the project's root. It
writes the junction include, then runs into ``build/clock_comparison/``, one
folder a run, with ``--jobs`` runs at once (3 unless you say).

.. list-table::
   :header-rows: 1

   * - Runs at each of tt_27, ss_0 and ff_75
     - Command
   * - own clocks, steady and clock benches
     - ``signoff sim signoff/pump.toml steady clock --corner X --samples 0 -j 1``
   * - own clocks, load bench at no load and 100 nA
     - ``signoff sim signoff/pump.toml load --corner X --at iload=0,1e-07 -j 1``
   * - bench clocks, one run for each dead time and load
     - ``signoff sim signoff/clock_comparison.toml clock_comparison --corner X
       --at fclk=F --at swing=S --at dead=D --at iload=I -j 1``

The bench clocks take each corner's fclk_mhz and swing_pct from the clock
bench, with the swing in volts as swing_pct / 100 x 0.40 V. signoff sweeps
the values of one ``--at`` that commas separate, so each parameter has an
``--at`` of its own. ``--corner`` moves every row of signoff/pump.toml to the
named corner, so the steady run at ff_75 judges input_power_typical against
the 5 uW that holds at tt_27 and ends with status 1. The generator accepts
that status only when signoff's output ends as a finished run and names only
missed rows.

To rewrite the table and the picture from finished runs without simulating,
run ``python3 -m irolatch.clock_comparison --from build/clock_comparison``.
A missing run, row, corner or figure, a garbled value, a run on the
schematic or a run at another point stops it with an error, and it writes
nothing.

Results
-------

The figures below come from ``taskset -c 5-7 python3 -m
irolatch.clock_comparison --jobs 3`` on 2026-12-24, on commit f827d07, the
clock generator with its mend at the skewed corners (doc/clock_study.rst).
Its uncommitted changes were documents only. The 30 signoff sim runs took
1 min 40 s on three cores, beside the crossings' runs. Runs on a29e296 and
93a0a8b, before the mend, gave the own clocks 1.414 V, 1.313 V and 1.427 V
at 100 nA and a ripple of 73.8 mV, 52.5 mV and 57.1 mV, with the bench
clocks' outputs within 6 mV of those below.

.. include:: clock_comparison_table.rst

.. figure:: pictures/clock_comparison.png

   Output and efficiency at 100 nA against the dead time of the bench clocks
   at each corner, the own clocks as stars. The same run as the tables.

You read the figures as follows.

- The bench clocks without dead time give the highest output at every corner,
  1.490 V against the own clocks' 1.444 V at 100 nA at tt_27, 1.417 V against
  1.359 V at ss_0 and 1.472 V against 1.440 V at ff_75. Each step of dead time
  lowers it, by 29 mV, 28 mV and 48 mV at 10%. While both clocks are low the
  latched stages conduct backwards, as with both clocks parked low (design
  review, finding L1). A scratch rerun of the tt_27 run at 10% before the
  mend, which wrote its waveform, showed VOUT falling 43 mV in each 17 ns
  with both clocks low, against the 1.7 mV that 100 nA takes from 1 pF,
  while the third stage's low node rose from 1.11 V to 1.39 V.
- The ripple at 100 nA is 3.4 mV, 10.3 mV and 3.0 mV without dead time and
  rises to 55.8 mV, 36.6 mV and 90.7 mV at 10%. The own clocks give 23.5 mV,
  18.5 mV and 28.2 mV, between the bench's figures at no dead time and at
  2%. Their CLK and CLKB edges lie up to 4.1%, 3.3% and 4.5% of the period
  apart (the clock bench's cross_pct), where the bench's edges take 1 ns and
  lie exactly the dead time apart.
- From VIN and the clock sources the bench reaches 73.1%, 85.3% and 49.3%
  without dead time. With the charge that drivers fed from VIN would draw it
  reaches 13.5%, 38.5% and 5.3%, and 18.2%, 48.2% and 7.0% at a dead time of
  2%, against the own clocks' 7.21%, 24.70% and 2.62%. The own pump reaches
  two fifths to a half of what ideal drivers fed from VIN would give. The
  bench leaves out the clock generator's own power, its ring, bootstrap
  driver and buffers, and its clocks' offset edges. At tt_27 the own pump
  draws 1.881 uW at no load against the bench clocks' 0.952 uW of clock
  charge at VIN.
- The clock charge at VIN is lowest at a dead time of 2% at every corner.
  Without dead time the 59 fF between CLK's and CLKB's bottom plates swings
  by twice the swing, and longer dead times lose charge backwards that the
  clocks must lift again.

Hand calculation
----------------

At tt_27 without dead time and with no load, each rise lifts the clock's
three bottom plates by the swing V, and the top plates follow by the stage
gain s, which the no-load output gives as (VOUT - VIN) / 3. Each flying
capacitor C therefore takes C (V - s), the other capacitance of the bottom
plates C_b takes C_b V, and the capacitance between CLK's and CLKB's plates
C_cc takes 2 C_cc V, since the other clock falls at once. C is four cap_cmim
units of 15.8 um by 15.8 um at the kit's typical 1.5 fF/um2 and 0.04 fF/um,
1.508 pF. C_b and C_cc come from the extracted cap_array of the run.

.. list-table::
   :header-rows: 1

   * - Term
     - Value
   * - 6 C (V - s), with V 0.3980 V and s 0.3686 V
     - 266.8 fC
   * - C_b V, with C_b 133.9 fF on both clocks' plates
     - 53.3 fC
   * - 4 C_cc V, with C_cc 59.1 fF
     - 94.1 fC
   * - VIN f times their sum of 414.2 fC, at 5.8995 MHz
     - 0.977 uW
   * - clock_vin_uw simulated
     - 0.952 uW
   * - C V^2 f with the flying capacitance alone, VIN f 6 C V
     - 8.50 uW

The hand calculation lies 2.6% above the simulation. The flying capacitance
alone, as if the top plates held still, gives nine times the simulation. A
load I adds 3 s I to clock_uw, since each stage lifts I by s. That is
0.1106 uW at 100 nA against 0.1105 uW simulated.
``tests/test_clock_comparison.py`` holds both within 25%, which a factor of 2
either way fails, from copies of the two runs' logs and the extracted
cap_array in ``tests/cases/clock_comparison/hand/``.

Tests
-----

``python3 -m pytest -q tests/test_clock_comparison.py`` runs no simulation
and takes about 3 s.

.. list-table::
   :header-rows: 1

   * - Case
     - Expected
   * - the own clocks' rows of a good values.csv
     - each figure at its corner and load
   * - a missing row, a missing corner or load, a garbled or infinite value,
       a run on the schematic, a wrong header, one row twice with two values,
       a missing values.csv
     - an error that names the file and the row
   * - a bench log that did not settle, that lacks the loaded figures, that
       holds a garbled value, or that ran at another dead time, swing, clock
       or load, swings read 0.1% inside and just past the tolerance
     - an error, or the figures inside the tolerance
   * - the best dead time, with unequal values in both orders and a tie
     - the greatest value, the smaller dead time of a tie
   * - signoff's exit status, 0 or 1 with missed rows, against a crash or an
       unfinished output
     - accepted, or an error
   * - a whole run folder built from the templates, best at 0% at two corners
       and at 10% at the third, in both arrangements
     - the table's first line names the generator and the run, and the best
       dead times follow the values
   * - the same folder with a bench run, a values.csv or the manifest missing
       or damaged
     - an error, and no table written
   * - the deck's PULSE lines at each dead time
     - CLK rises dead x period after CLKB falls, and CLKB rises as long after
       CLK falls
   * - the include with no built layouts
     - an error, and no include written
   * - the hand calculation
     - within 25% of the simulation, and the flying capacitance alone more
       than four times off
