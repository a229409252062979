Burst regulation
================

The pump alone settles at 1.45 V to 1.47 V with no load (.ci/run of
f827d07, ten corners), above the 1.32 V
that 1.2 V logic on the rail may see. The burst controller holds the rail in
a band of 1.20 V plus or minus 60 mV. It parks the ring through STOP while
VOUT lies above a threshold, so the pump draws power only while it delivers
charge.

The loop
--------

.. list-table::
   :header-rows: 1

   * - Part
     - What it does
     - Where it is
   * - comparator
     - sets ABOVE at VIN while VOUT lies above the threshold THRESHOLD_V of
       irolatch/sizes.py, 1.165 V. The band's figures hold for this ideal
       comparator, with no delay, offset or hysteresis. A slower comparator
       lets each burst pump on past the threshold. With a 1 us time constant
       the first burst at ff 75 C rises above 1.26 V, failing the band (seen
       on 9ec8391 with a bench that is not committed)
     - a bench element of benches/regulation.sp. The transistor-level
       comparator comes in the second phase (pending row
       ``unbuilt:phase2:comparator``)
   * - burst controller
     - raises STOP after a minimum burst, drops it as soon as ABOVE falls
     - rtl/burst_controller.v, supplied from VIN
   * - pump
     - parks its ring with CLK low and CLKB high while STOP is high, and
       restarts when STOP falls
     - the extracted pump, through its ports STOP and CLKOUT only
   * - reservoir
     - holds VOUT between bursts, RESERVOIR_PF of irolatch/sizes.py, 13 pF
       beside the 1 pF load
     - outside the pump cell, a bench element

The controller runs from VIN like the ring, so STOP and CLKOUT need no level
shifter (design review, R5). With VIN at 0 V it drives nothing, and STOP at
0 V runs the ring, so a cold start never waits for the controller (second
review, case 1).

Controller
----------

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Meaning
   * - ABOVE
     - in
     - comparator bit, high while VOUT lies above the threshold
   * - CLKOUT
     - in
     - the ring's buffered clock, which stops while STOP is high
   * - STOP
     - out
     - high parks the ring

Two flip-flops count rising CLKOUT edges. ABOVE low clears both at once,
without a clock, and STOP is ABOVE and the second flip-flop, so STOP is low
whenever ABOVE is low, whatever state the flip-flops power up in.

.. list-table::
   :header-rows: 1

   * - first_edge, second_edge
     - ABOVE low
     - ABOVE high, next CLKOUT rise
     - STOP
   * - 0, 0
     - stays
     - 1, 0
     - 0
   * - 1, 0
     - 0, 0 at once
     - 1, 1
     - 0
   * - 1, 1
     - 0, 0 at once
     - stays
     - ABOVE
   * - 0, 1 (power-up only)
     - 0, 0 at once
     - 1, 0
     - ABOVE

After a restart the controller waits for two CLKOUT rises with ABOVE high
before it parks the ring again, which spans at least one whole period
wherever the ring's first edge falls. That minimum burst gives the loop its
hysteresis (design review, P1).

You test the controller with ``make controller-bench``. It runs the Icarus
bench tests/controller/burst_controller_tb.v on the RTL and again on the
netlist that Yosys synthesizes from it (rtl/synth.ys, one AND gate and two
flip-flops with asynchronous clear), each with CLKOUT parked low and parked
high. The bench models the ring, whose CLKOUT stops while STOP is high, and
checks STOP at every step in 27 cases: power-up from all eight states,
ABOVE rising and falling at every phase of CLKOUT, mid-burst and mid-park,
and glitches of ABOVE shorter than a clock. It fails on the first wrong
STOP. The planted fault controller_clock_restart, a controller that
restarts only on a clock edge, fails it at power-up with STOP high while
ABOVE is low.

Sizing the loop
---------------

After STOP rises the pump still pumps until the ring parks, and after STOP
falls VOUT droops until the ring restarts (fourth review, F3). The clock
bench measures both latencies on the extracted clock generator, and the
sizing code ``python3 -m irolatch.sizing`` sizes the reservoir and the
threshold from them.

.. list-table::
   :header-rows: 1

   * - Figure
     - Budget in irolatch/sizes.py
     - Extracted clock generator, seven corners
   * - CLK rises after STOP rises, park_rises
     - CLOCK_PARK_RISES = 1
     - 1
   * - periods from STOP's rise to the last clock edge, park_periods
     - at most 1.5 (row clock_park_time)
     - 0.78 to 0.93
   * - periods from STOP's fall to the first CLK rise, restart_periods
     - CLOCK_RESTART_PERIODS = 1.5
     - 0.95 to 0.98

The extracted figures come from ``signoff sim signoff/pump.toml clock`` at
the seven corners on 2026-12-24. The sizing takes the rise over the two
CLKOUT rises of the minimum burst and the one park rise at ff 0 C with no
load, where the open-circuit output is highest, and the droop at 100 nA
over the restart budget and one more period at ss 0 C, where the clock is
slowest. It chooses the smallest reservoir in whole picofarads that keeps
their sum under 100 mV of the 120 mV band, and the threshold that leaves the
same room to both edges of the band.

.. list-table::
   :header-rows: 1

   * - Quantity
     - Sizing
   * - reservoir
     - 13 pF
   * - threshold
     - 1.165 V
   * - rise after the crossing at ff 0 C
     - 82.6 mV
   * - droop before the restart at ss 0 C and 100 nA
     - 13.3 mV

The rise uses the sizing's open-circuit output of 1.55 V, above the
extracted pump's 1.44 V at ff 0 C (doc/benches.rst), so it overstates the
rise.

The regulation benches
----------------------

Three benches run the loop on the extracted pump. doc/benches.rst gives
how each runs and what it prints.

.. list-table::
   :header-rows: 1

   * - Bench
     - What it shows
     - Rows of signoff/pump.toml
   * - benches/regulation.sp
     - the band with no load, at 100 nA and at 1 uA, the input power,
       efficiency and ripple under regulation
     - regulation_peak, regulation_trough, regulation_peak_load,
       regulation_trough_load, regulation_efficiency,
       regulation_efficiency_1ua, regulation_ripple (stretch)
   * - benches/cold_start.sp
     - VIN stepped from 0 V with every node at zero, the controller
       unpowered until VIN rises, the reservoir in place
     - cold_start, cold_start_time, cold_start_peak
   * - benches/droop.sp
     - STOP held high from the top of the band, at 0 and 100 nA
     - parked_droop, parked_droop_load, parked_clocks,
       parked_clocks_load

Every row is a target of the regulation or a budget of its loop, not a
limit of the specification. CI runs the band and the efficiency at tt 27 C,
ss 0 C and ff 0 C, which bound the droop and the overshoot, the cold start
and the droop at tt 27 C, ss 0 C and ff 75 C, the slowest clock and the
highest leakage, and the 1 uA point at ff 0 C. ``signoff run
signoff/pump_benches.toml`` adds the same rows at the seven corners as rows
named ``seven_...``, outside CI.

The figures on this page come from ``signoff sim signoff/pump_benches.toml
steady startup load clock regulation cold_start droop -j 6 --out
build/datasheet/benches`` on the tree of f827d07, after the clock
generator's mend (doc/clock_study.rst, Mend at the skewed corners), on
2026-12-24. You find them in build/datasheet/benches/spec/values.csv and in
the run.log of each run folder. That run also holds the skewed corners
fs_0, fs_75 and sf_0 for the rows without corners of their own, and the
tables here keep the seven corners. Every row of that run was met except
the stretch rows of the ripple under regulation (regulation_ripple and
seven_regulation_ripple) and of the free-running ripple and efficiency at
100 nA (ripple and efficiency).

The band at the seven corners
-----------------------------

With no load the run judges the first burst from below, and takes its
trough from the parked droop and the restart latency (fourth review, F1).
At 100 nA it judges three burst cycles.

.. list-table::
   :header-rows: 1

   * - Corner
     - Peak, no load
     - Trough, no load
     - Restart after ABOVE falls
     - Peak, 100 nA
     - Trough, 100 nA
   * - tt_27
     - 1.1883 V
     - 1.1643 V
     - 143 ns
     - 1.1976 V
     - 1.1634 V
   * - tt_0
     - 1.1934 V
     - 1.1643 V
     - 185 ns
     - 1.1932 V
     - 1.1631 V
   * - tt_75
     - 1.1893 V
     - 1.1640 V
     - 99 ns
     - 1.2010 V
     - 1.1635 V
   * - ss_0
     - 1.1842 V
     - 1.1643 V
     - 600 ns
     - 1.1738 V
     - 1.1603 V
   * - ss_75
     - 1.1915 V
     - 1.1639 V
     - 209 ns
     - 1.1927 V
     - 1.1626 V
   * - ff_0
     - 1.1977 V
     - 1.1643 V
     - 80 ns
     - 1.2032 V
     - 1.1639 V
   * - ff_75
     - 1.1981 V
     - 1.1636 V
     - 57 ns
     - 1.2046 V
     - 1.1632 V
   * - target
     - at most 1.26 V
     - at least 1.14 V
     -
     - at most 1.26 V
     - at least 1.14 V

The highest peak, 1.2046 V at ff 75 C and 100 nA, keeps 55 mV to the top
of the band, and the lowest trough, 1.1603 V at ss 0 C and 100 nA, keeps
20 mV to its bottom. The sizing predicted a rise of 82.6 mV above the
threshold at ff 0 C, against 32.7 mV measured there with no load, because
it takes the sizing's open-circuit output and three pumped periods at their
full share (Sizing the loop). The pump reaches the band at every corner,
since its free-running output at 100 nA is at least 1.299 V
(doc/benches.rst), and at least 1.359 V, at ss 0 C, in the run on
f827d07.

.. image:: pictures/regulation_tt27_100na.png

.. image:: pictures/regulation_ss0_100na.png

.. image:: pictures/regulation_ff0_100na.png

.. image:: pictures/regulation_tt27_no_load.png

These pictures and the cold-start one below come from the run on e42c3ef,
before the clock generator's mend, and were not drawn again from the run on
f827d07. Their traces therefore differ from the tables. The run behind the
picture at ss 0 C and 100 nA pumped 4 periods a burst cycle, where the run
on f827d07 pumps 3, and the no-load picture at tt 27 C peaks at 1.1965 V
against 1.1883 V in the table.

``make regulation-plots SPEC_RUNS=build/signoff/pump_benches_sim/spec``
drew them with ``python3 -m irolatch.regulation_plot`` from the waveforms
that the decks write into each run folder. The folder is in each picture's
footer. The no-load picture ends after the reference step, where VOUT rises
again by the bench's design, and its trough is the extrapolated figure,
which the trace never reaches.

Cold start
----------

VIN steps from 0 V to 0.40 V in 1 ns with every node at zero. The
controller runs from VIN, so it drives nothing while VIN is dead, and STOP
at 0 V runs the ring (second review, S1).

.. list-table::
   :header-rows: 1

   * - Corner
     - Entry into the band at 1.14 V
     - Peak before the first park
     - Periods simulated
   * - tt_27
     - 15.8 us
     - 1.1962 V
     - 105
   * - tt_0
     - 24.2 us
     - 1.1883 V
     - 119
   * - tt_75
     - 9.0 us
     - 1.1958 V
     - 87
   * - ss_0
     - 101.2 us
     - 1.1820 V
     - 151
   * - ss_75
     - 22.8 us
     - 1.1920 V
     - 102
   * - ff_0
     - 7.9 us
     - 1.1983 V
     - 96
   * - ff_75
     - 4.4 us
     - 1.1978 V
     - 77
   * - target
     - at most 1 ms
     - at most 1.26 V
     -

Started is 1 at every corner. The 1 ms target is the time bound of the
specification's self-start row, here applied to the rail with its 14 pF.
At ss 0 C the ring gives its first CLKOUT rise 1.7 us after VIN's step and
runs at its full period from 3.2 us on, and VOUT then rises at 11.6 mV per
us on average into the reservoir, 1.14 V over the 98.0 us to the entry.
These times come from the waveform file cold_start_waveform of the ss_0
run folder.

.. image:: pictures/cold_start_ss0.png

The picture comes from the run on e42c3ef, before the clock generator's
mend, and was not drawn again from the run on f827d07. It enters the band
at 101.7 us, against 101.2 us in the table.

Parked droop
------------

STOP rises with VOUT at the top of the band. The droop runs from VOUT's
peak after the park over 20 periods of the clock measured before it.

.. list-table::
   :header-rows: 1

   * - Corner
     - Droop, no load
     - Droop, 100 nA
     - Parked, no load and 100 nA
   * - tt_27
     - 0.020 mV/us
     - 6.25 mV/us
     - 1, 1
   * - tt_0
     - -0.002 mV/us
     - 6.22 mV/us
     - 1, 1
   * - tt_75
     - 0.192 mV/us
     - 6.42 mV/us
     - 1, 1
   * - ss_0
     - 0.001 mV/us
     - 6.49 mV/us
     - 1, 1
   * - ss_75
     - 0.039 mV/us
     - 6.34 mV/us
     - 1, 1
   * - ff_0
     - 0.024 mV/us
     - 6.18 mV/us
     - 1, 1
   * - ff_75
     - 0.848 mV/us
     - 7.00 mV/us
     - 1, 1
   * - budget
     - -1 to 13.6 mV/us
     - -1 to 13.6 mV/us
     - 1

The budget PARKED_DROOP_MV_US of irolatch/sizes.py is the droop that takes
VOUT from the threshold to the bottom of the band over the restart budget
and one more period at the sizing's slowest clock at ss 0 C,
(1.1653 V - 1.14 V) x 1.342 MHz / 2.5. The sizing takes its threshold
before THRESHOLD_V rounds it to 1.165 V, which with the rounded threshold
would give 13.4 mV/us. A negative droop is a rise. At tt 0 C VOUT still
rises by 0.002 mV/us after the park, and at ss 0 C it falls by only
0.001 mV/us, so at the cold corners the last charge that the stages share
into VOUT about cancels the leakage. The lower bound of -1 mV/us refuses a
ring that still pumps, which lifts VOUT by about 14 mV per us at ss 0 C.

At 100 nA the load alone would droop 100 nA over 14 pF, 7.14 mV/us. The
measured 6.18 to 6.49 mV/us outside ff 75 C match 100 nA over 15.4 to
16.2 pF, the reservoir and the load with the capacitance that the pump's
output node and its last stage add. At ff 75 C the leakage of 0.85 mV/us
adds to it.

Design review finding L1 asked for a test of a pump parked with both
clocks low. tests/faults/clocks_parked_low.patch gates phase B with STOP
in the schematic, so that a parked ring holds CLK and CLKB both low, and
tests/test_droop.py parks it at tt 27 C with no load. It droops 9.61 mV/us
against 0.011 mV/us for the pump as built, and parked reads 0. The
waveform of the same run shows how this latched pump differs from the
finding. VOUT falls 31 mV within about 200 ns of its peak after the park,
while Q3, whose plate CLKB now holds low, draws charge from VOUT. Over
the next 3 us it falls only 1 mV more. The finding read its 64 mV in
100 ns into 1 pF as charge flowing back to VIN. Here the loss stops once
the stage nodes settle, which suggests that the cross-coupled switches
turn off, and the run did not probe the switches to show it. So the droop
rows alone do not catch this parking at tt 27 C,
where 9.61 mV/us lies under the 13.6 mV/us budget, and the rows
parked_clocks and parked_clocks_load do.

Efficiency under regulation
---------------------------

The regulation bench divides the output power, the load current times the
mean VOUT, by the input power over the same two whole burst cycles.

.. list-table::
   :header-rows: 1

   * - Corner
     - 100 nA, under regulation
     - Input power
     - Burst cycle
     - Pumped periods a cycle
     - 100 nA, free running
   * - tt_27
     - 39.4%
     - 0.299 uW
     - 5.81 us
     - 3
     - 7.21%
   * - tt_0
     - 38.0%
     - 0.310 uW
     - 5.41 us
     - 3
     - 9.28%
   * - tt_75
     - 39.4%
     - 0.300 uW
     - 6.00 us
     - 3
     - 4.92%
   * - ss_0
     - 34.3%
     - 0.341 uW
     - 4.35 us
     - 3
     - 24.70%
   * - ss_75
     - 38.4%
     - 0.307 uW
     - 5.36 us
     - 3
     - 10.13%
   * - ff_0
     - 40.7%
     - 0.291 uW
     - 6.39 us
     - 3
     - 4.01%
   * - ff_75
     - 35.0%
     - 0.338 uW
     - 5.83 us
     - 3
     - 2.62%

The free-running column is the efficiency figure of the load bench, the
row efficiency of signoff/pump.toml, from the same run on f827d07. Free
running, the pump reaches 2.62% to 24.7% at 100 nA. Under burst control it
reaches 34.3% to 40.7%, above the specification's stretch row of 30% at
every corner. At 1 uA the loop runs where the free-running output at 1 uA
clears 1.26 V, at tt 75 C, ff 0 C and ff 75 C. At tt 27 C it gave 1.151 V
on the tree of e42c3ef, under the band's top, so the loop does not run
there.

.. list-table::
   :header-rows: 1

   * - Corner
     - Free-running output at 1 uA, e42c3ef
     - 1 uA, under regulation
     - Input power
     - Burst cycle
   * - tt_75
     - 1.286 V
     - 43.6%
     - 2.68 uW
     - 0.68 us
   * - ff_0
     - 1.338 V
     - 41.5%
     - 2.82 uW
     - 0.66 us
   * - ff_75
     - 1.364 V
     - 40.7%
     - 2.89 uW
     - 0.67 us

The free-running outputs at 1 uA come from ``signoff sim signoff/pump.toml
load --at iload=1e-6`` at the seven corners on the tree of e42c3ef, before
the clock generator's mend. In that run tt 0 C and ss 75 C fell below
1.00 V, where the load bench stops, and the run at ss 0 C stopped on
'timestep too small' at 1.49 us as its output collapsed, which design
review finding R2 describes. The run on f827d07 did not run the load bench
at 1 uA. The load sweep on f827d07 (doc/datasheet.rst, Output against
load) gives 1.186 V at tt 27 C and 1.379 V at ff 75 C at 1 uA, so tt 27 C
stays under the band's top and ff 75 C above it. The sweep did not run
tt 75 C or ff 0 C.

A hand calculation checks the figure at tt 27 C and 100 nA (fourth review,
F4). Free running with no load, the pump with its clock path draws
1.881 uW at 5.898 MHz in the steady bench of the same run (row
input_power_typical), 0.319 pJ a period. A burst cycle of 5.813 us
delivers 100 nA x 5.813 us = 0.581 pC in 3 pumped periods, 0.194 pC a
period. A three-stage pump draws 4 times that from VIN, so a pumped period
takes 0.319 pJ + 4 x 0.40 V x 0.194 pC = 0.629 pJ and delivers
1.181 V x 0.194 pC = 0.229 pJ, an efficiency of 36.4%. The bench gives
39.4%, from an input charge of 4.35 pC a cycle against 4.72 pC by the
hand calculation. The hand calculation charges every pumped period the
no-load period's switching energy, which also holds the charge that the
no-load stages share back. It is 8% high on the input charge, well inside
a factor of 2.

The fourth review (F4) put the cap of a pumped period at about 38% at
tt 27 C from the clock path's switched capacitance. The bench reaches it,
at 39.4%.
The efficiency can rise further only with less switched capacitance, which
doc/pump_attempts.rst tries.

Ripple under regulation
-----------------------

The ripple is the highest less the lowest VOUT from the second park to the
end of the loaded run.

.. list-table::
   :header-rows: 1

   * - Corner
     - Ripple at 100 nA
     - Pumped periods a cycle
     - Ripple at 1 uA
   * - tt_27
     - 34.1 mV
     - 3
     -
   * - tt_0
     - 30.1 mV
     - 3
     -
   * - tt_75
     - 37.5 mV
     - 3
     - 22.4 mV
   * - ss_0
     - 13.5 mV
     - 3
     -
   * - ss_75
     - 30.0 mV
     - 3
     -
   * - ff_0
     - 39.3 mV
     - 3
     - 23.4 mV
   * - ff_75
     - 41.2 mV
     - 3
     - 30.5 mV

The stretch row regulation_ripple (10 mV, the specification's stretch
ripple) misses at every corner. Each burst pumps at least 3 periods, the
two CLKOUT rises of the minimum burst and the one rise that the ring gives
after STOP, and each pumped period lifts VOUT by 4.5 to 13.7 mV into the
14 pF at VOUT, the ripple over the 3 pumped periods a cycle. The fourth
review (F5) found that 10 mV would need 19 to 23 pF for each pumped period,
and 40 to 70 pF for bursts of two or three periods, two to three times the
pump's area in MIM. The reservoir stays at the
13 pF that the band needs (F3), and the stretch row stays printed as
missed.
