Burst regulation
================

The pump alone settles at 1.40 V to 1.51 V with no load, above the 1.32 V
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
       irolatch/sizes.py, 1.165 V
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
extracted pump's 1.44 V at ff 0 C, so it overstates the rise.

The regulation bench
--------------------

benches/regulation.sp runs the loop on the extracted pump (doc/benches.rst,
Regulation bench). It starts below the band, so a pump that never regulates
cannot pass. The loaded run judges three bursts after the first park. With
no load a park lasts thousands of periods, so the run measures the parked
droop rate over 20 periods and then steps the comparator's reference above
VOUT, as if VOUT had drooped to the threshold. The trough is the threshold
less the droop over the measured restart latency and less the dip that the
first clock edges draw from VOUT (fourth review, F1). A controller that never
restarts gives no trough.

.. list-table::
   :header-rows: 1

   * - Figure at tt 27 C
     - No load
     - 100 nA
     - Target
   * - peak_v
     - 1.1949 V
     - 1.1950 V
     - at most 1.26 V
   * - trough_v
     - 1.1615 V
     - 1.1613 V
     - at least 1.14 V
   * - bursts
     - 1
     - 3
     -
   * - pin_uw
     -
     - 0.306 uW
     -
   * - burst cycle
     -
     - 5.64 us
     -
   * - restart latency, ABOVE's fall to the first CLKOUT rise
     - 143 ns, 0.84 periods
     -
     -

The figures come from ``signoff sim signoff/pump.toml regulation --corner
tt_27`` on the extracted pump on 2026-12-24. The rows regulation_peak,
regulation_trough, regulation_peak_load and regulation_trough_load of
signoff/pump.toml judge them in CI at tt 27 C only. They are targets of the
regulation, not limits of the specification. The other corners, the cold
start and the parked droop are pending (row ``unbuilt:bench:regulation``).

.. image:: pictures/regulation_tt27_100na.png

.. image:: pictures/regulation_tt27_no_load.png

``make regulation-plots`` draws both pictures with ``python3 -m
irolatch.regulation_plot`` from the waveform that the deck writes into each
run folder. These two come from a second run of the same command, on the
working tree of this commit, whose figures equal those above to the printed
digit. Its folder is the one in each picture's footer. The no-load picture
ends after the reference step, where VOUT rises again by the bench's design,
and its trough is the extrapolated figure, which the trace never reaches.

Input power under regulation
----------------------------

At 100 nA the pump draws 0.306 uW under regulation against 1.98 uW free
running with no load. Over the two burst cycles that pin_uw spans, VIN
delivered 8.61 pC, and 0.40 V times 8.61 pC over two cycles of 5.64 us gives
0.305 uW, the deck's figure. With VOUT near 1.18 V the 100 nA load takes
0.118 uW, about 39% of the input, against 6.7% for the free-running pump at
100 nA. That lies at the cap of about 38% that the fourth review (F4) set
from the clock path's switched capacitance, and the efficiency row under
regulation is pending with the other corners.
