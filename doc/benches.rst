Pump benches
============

The pump is judged by three benches on its extracted netlist, with the tub
and well junctions of ``benches/pump_include.py`` attached by hierarchical
name. Each deck measures the clock period on CLKOUT first, then bounds its
runs in clock periods. A figure that a deck cannot decide is not printed, so
its row fails. Every deck prints ``periods``, the CLKOUT periods that it
simulated, for doc/runtime.rst.

.. list-table::
   :header-rows: 1

   * - Bench
     - Start
     - Stop
     - Figures
   * - ``benches/steady.sp``
     - stage nodes at seven eighths of their ideal levels and VOUT at two
       thirds, near 1.07 V, 1 pF at VOUT
     - drift under 1 mV per 10 periods, judged as under 0.5 mV between two
       windows of 5 whole periods, or no figure after 300 periods
     - vout_v, pin_uw, fclk_mhz
   * - ``benches/startup.sp``
     - every node at zero and VIN stepped from 0 V with STOP at VSS, no
       initial condition, kick or precharge, 1 pF at VOUT
     - every figure decided, or no undecided figure after 1000 periods or
       1 ms
     - started, start_us, settle_us, final_v, fclk_mhz
   * - ``benches/load.sp``
     - sink of ``iload``, 100 nA unless a row or ``signoff sim --at``
       sets it, stage nodes at three quarters of their ideal levels, VOUT
       near 0.9 V
     - as steady, or early once VOUT sits below 1.00 V and falls between two
       windows of 5 periods, which prints vout_v alone
     - vout_v, ripple_mv, efficiency_pct, fclk_mhz

STOP holds the ring for the first 2 ns of the steady and load runs and of
every probe run, since a ring released from its balanced operating point
took more than 10 us of numerical noise to start at ss_0. The start-up run
keeps STOP at VSS throughout. The start-up deck guides its probe's operating
point with ``.nodeset`` instead of ``.ic``, because ngspice would apply an
``.ic`` to the start-up run too.

Start-up run
------------

One run from zero gives every figure of the start-up deck. You read them
as follows.

.. list-table::
   :header-rows: 1

   * - Figure
     - Decided when
   * - final_v
     - the mean of VOUT over the last 5 whole periods drifts less than
       0.5 mV from the 5 before, as in the steady bench
   * - settle_us
     - the first crossing of 90% of final_v, once final_v is decided. If
       VOUT is still rising after 330 us and its peak up to 330 us lies below
       90% of the last window mean, the crossing lies beyond 330 us and the
       figure prints as 330, which fails the row by value. A rising output's
       window mean is a lower bound of its final value, so that decision is
       safe
   * - started
     - 1 at the 3 VIN crossing within 500 periods and 1 ms. 0 after 500
       periods or 1 ms, or as soon as VOUT has settled so far below 3 VIN
       that a rise of 0.5 mV per 5 periods could not reach it in the periods
       left, so that a stalled pump stops early

The run ends only when both started and settle_us are decided (second
review, case 4), and the bound of 1000 periods reaches past 330 us at ss_0,
where the slowed pump of the tests is judged.

tests/test_startup_rule.py holds the start-up rule to its cases at tt_27 on
the schematic pump. Each test prints its figures as it runs.

.. list-table::
   :header-rows: 1

   * - Case
     - Figures of the run on 2026-12-24
   * - 800 kOhm at VOUT, so the pump settles just under 3 VIN
     - started 0 at 175 periods, final_v 1.167 V
   * - 30 pF at VOUT, a slow but rising pump
     - started 1, 3 VIN after 161.7 periods against 23.2 with 1 pF
   * - bound of 500 periods lowered to 21, two periods before the crossing
     - started 0
   * - bound lowered to 25, two periods after the crossing
     - started 1
   * - garbled pump call, and a deck that does not exist
     - both raise, no figure

Simulation settings
-------------------

Every deck solves with KLU (``.options klu``), caps the probe's step at 2 ns
and the measured runs' step at a hundredth of the period. These three
choices took the steady deck at ss_0 from 159 s to 35 s with the same
vout_v within 0.6 mV, in scratch runs of signoff's deck on this machine.

Every deck also shunts each node to ground with 1e15 ohm
(``rshunt=1e15``). KLU stops on a singular matrix at nodes that have no DC
path, such as the middle of a series stack whose devices are both off, where
the default solver went on. Sample 612230016 of ``signoff sim
signoff/pump.toml steady --corner ss_0 --samples 24 --seed 20261223`` voided
that way. With the shunt it ran to vout_v 1.39905 V, the same as the default
solver gave, and the nominal ss_0 run kept vout_v 1.40007 V and moved pin_uw
from 0.442502 uW to 0.442503 uW. At 1.4 V the shunt draws 1.4 fA a node.

.. list-table::
   :header-rows: 1

   * - Change
     - ss_0 steady run
     - Figures
   * - step cap from a 200th to a 100th of the period
     - 159 s to 125 s
     - vout_v 1.39885 V to 1.39946 V, pin_uw 0.4431 uW to 0.4422 uW
   * - KLU against the default solver, on 38 periods
     - 99 s to 49 s, the matrix factoring from 56 s to 15 s
     - the same to the printed digit
   * - probe step cap from 0.5 ns to 2 ns
     - 54 s to 35 s at ss_0, 22 s to 20 s at ff_75
     - vout_v 1.39946 V to 1.39932 V at ss_0, 1.42933 V to 1.42939 V at
       ff_75

Two more changes came with the planted faults, which made CI run past 60
minutes on two cores. They were measured with ``signoff sim signoff/pump.toml
steady load --corner ss_0,tt_27,ff_75 --samples 0`` on 2026-12-24, six runs
at a time on a machine that also ran CI, so the seconds are rough.

.. list-table::
   :header-rows: 1

   * - Change
     - Runs
     - Figures
   * - stage nodes start at seven eighths of their ideal levels in the
       steady deck and three quarters in the load deck, instead of two
       thirds and 27/32 of that. VOUT starts where it did, so the output
       still has to rise to pass (design review, O3)
     - steady 57 to 47 periods at ss_0, 57 to 42 at tt_27, 49 to 44 at
       ff_75. load 92 to 72, 62 to 52, 54 to 49
     - vout_v moved 0.4 mV at most, pin_uw 0.3% at most, ripple_mv 0.5 mV
   * - the pump extracted with capacitance only (``parasitics = "c"``,
       signoff's default and the clock generator's) instead of resistance
       and capacitance
     - steady at ss_0 32 s to 22 s, load at ss_0 49 s to 30 s, 10% to 40%
       less at the other corners
     - vout_v moved 0.4 mV at most, pin_uw 0.3%. ripple_mv at ff_75 went
       from 58.5 mV to 61.0 mV

The pump's switches carry microamperes and its clock buffers drive
picofarads, so its wires drop microvolts and delay edges by picoseconds.
Resistance extraction adds thousands of nodes for that, which is why it
cost so much time.

Running
-------

``signoff run signoff/pump.toml`` runs every bench at the seven corners and
at fs_0, fs_75 and sf_0 (doc/crossings.rst), the 40-sample Monte Carlo at
ss_0 and ff_75 and the start-up at VIN = 0.30 V,
and CI runs it in ``make test``. To run one bench at one corner while you
work, use ``signoff sim signoff/pump.toml steady --corner ss_0 --samples 0``.

Results
-------

Every figure below comes from the .ci/run on a clean clone of 9175870 on two
cores, whose ``make test`` ran ``signoff run signoff/pump.toml`` on the
extracted pump (``parasitics = "c"``), from build/signoff/pump/spec/values.csv
and each run's log. That run came before the clock generator's mend and
judged the seven corners only. doc/datasheet.rst gives the present design's
figures at all ten.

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
     - 1.425
     - 1.425
     - 1.425
     - 1.400
     - 1.403
     - 1.439
     - 1.430
     - at least 1.20, met
   * - settle_us, us
     - 5.45
     - 8.31
     - 3.11
     - 33.8
     - 7.67
     - 2.89
     - 1.60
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
     - 1.407
     - 1.402
     - 1.412
     - 1.299
     - 1.374
     - 1.430
     - 1.424
     - at least 1.00, met
   * - pin_uw, no load, uW
     - 1.99
     - 1.50
     - 2.98
     - 0.442
     - 1.37
     - 3.71
     - 5.64
     - at most 5 at tt_27 and 15 at ff_75, met
   * - fclk_mhz, no load, MHz
     - 5.90
     - 4.54
     - 8.56
     - 1.40
     - 4.04
     - 10.68
     - 15.28
     - none of the specification's
   * - ripple_mv at 100 nA, mV
     - 77.8
     - 75.7
     - 72.8
     - 52.6
     - 84.1
     - 75.2
     - 60.9
     - stretch, at most 10, missed
   * - efficiency_pct at 100 nA, %
     - 6.69
     - 8.72
     - 4.56
     - 23.6
     - 9.30
     - 3.74
     - 2.47
     - stretch, at least 30, missed
   * - started at VIN = 0.30 V
     - 1
     - 1
     - 1
     - 1
     - 1
     - 1
     - 1
     - stretch, 1, met
   * - settle_us at VIN = 0.30 V, us
     - 38.9
     - 86.1
     - 13.2
     - 330
     - 45.2
     - 18.4
     - 4.99
     - none of the specification's

The 40-sample Monte Carlo of the no-load output gave 1.368 V to 1.476 V at
ss_0 and 1.405 V to 1.452 V at ff_75, against at least 1.12 V. The
layout's bounding box is 14,786 um2 against 15,000 um2, and misses the
stretch row of 10,000 um2.

The start-up at VIN = 0.30 V (stretch) started at all seven corners, with
final values of 1.080 V to 1.100 V where the deck decided them. At ss_0 its
ring runs at about 0.08 MHz, VOUT reached 3 VIN at 444 us, and settle_us
printed as the bound of 330 us. With the RC extraction of the former runs
ngspice stopped there with 'timestep too small' at the isolbox of the
bootstrap driver's T2 tub, at the first pause of the start-up run. The
capacitance-only extraction ran through.

The ripple is the peak-to-peak of VOUT over the last 5 periods with 1 pF at
VOUT, so it holds each clock edge's charge step. The efficiency is low
because the clock generator's own power, 1.98 uW at tt_27, is about
fourteen times the 0.14 uW that 100 nA carries at VOUT.

Monte Carlo on fresh draws
--------------------------

The locked seeds of the Monte Carlo row are one draw. A review of the former
decks drew 24 fresh samples with ``signoff sim signoff/pump.toml steady
--corner ss_0 --samples 24 --seed 20261223``, and samples 612230012 and
612230017 voided with 'Transient op failed, timestep too small' at the VIN
n-well junction. The draws below are scores and gate nothing.

.. list-table::
   :header-rows: 1

   * - Draw
     - Decks
     - Voided
     - Lowest vout_v
   * - seed 20261223, 24 samples at ss_0
     - the committed decks before the node shunt
     - 1, sample 612230016, a singular matrix at the first operating point
     - 1.370 V, sample 612230012
   * - seed 20261230, 40 samples at ss_0 and 40 at ff_75, ``signoff sim
       signoff/pump.toml steady --corner ss_0,ff_75 --samples 40 --seed
       20261230``
     - the decks of 2d411af, with the RC extraction
     - none
     - 1.373 V at ss_0 (sample 612300017), 1.408 V at ff_75 (sample
       612300034), against at least 1.12 V

The cause lies in the operating point's matrix. With the former decks (the
default solver, no shunt), reruns of the two samples on the extraction of
the seed 20261223 draw failed again, 612230012 at the first operating point
and 612230017 at the rerun's operating point after the period probe, as the
review saw. The same decks with a shunt of 1e15 ohm on every node gave
vout_v 1.369 V and 1.408 V. KLU names the nodes that it finds singular,
such as the middle node of the input stage's series NMOS
(xclock_xinput1_nseries) and pieces of the boosted net GN and of the
driver's T2, nodes that reach a rail only through devices that can be off
at ss_0. gmin and source stepping found no solution there. So the decks keep
their .ic and .nodeset sets, the STOP hold and the rerun as O3 asks, and
shunt every node (Simulation settings, above).

``make after-signoff`` runs tests/after_signoff/test_seeded_samples.py after
signoff in ``make test``. It reruns signoff's extracted steady deck at ss_0
with the seeds of samples 612230012, 612230016 and 612230017, and each must
print vout_v of at least 1.12 V. On the extraction of the seed 20261230
draw they gave 1.370 V, 1.399 V and 1.409 V.

Checks of the measures
----------------------

Each measure was compared at one point with a second simulation, a second
computation or a hand calculation. The first four rows are scratch runs of
the earlier decks on the schematic pump, the others run in
tests/test_pump_benches.py.

.. list-table::
   :header-rows: 1

   * - Measure
     - Bench
     - Second simulation or calculation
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
   * - fclk_mhz of the load bench, tt_27
     - 6.7695 MHz
     - CLKOUT rises in the deck's window, counted from the waveform,
       6.7696 MHz
   * - ripple_mv, tt_27
     - 68.490 mV
     - peak-to-peak of the waveform in the same window, 68.490 mV. The
       output's droop between transfers, 100 nA for half a period into
       1 pF, is 7.4 mV, a lower bound, since the charge steps at the clock
       edges dominate the ripple
   * - efficiency_pct, tt_27
     - 9.785%
     - the input charge integrated from the waveform, 9.770%. The test's
       hand calculation, the steady bench's 1.404 uW at no load plus four
       charge transfers of 100 nA from 0.40 V, gives 9.54%

Tests
-----

tests/test_pump_benches.py runs the decks on the schematic pump, with the
junctions of the built layout attached.

.. list-table::
   :header-rows: 1

   * - Case
     - Corner
     - Expected
     - Printed
   * - steady with STOP held high, so the clocks never run (design review,
       finding O3)
     - tt_27
     - no vout_v and no pin_uw
     - periods 0 alone
   * - start-up with 1.2 MOhm at VOUT (second review, case 4)
     - tt_27
     - final value between 1.20 V and 1.33 V, started 1, settle_us before
       start_us
     - final_v 1.319 V, started 1, settle_us 5.57 us, start_us 5.72 us
   * - start-up with 1 nF at VOUT (design review, finding O4)
     - ss_0
     - settle_us printed above 300 us, started 0
     - settle_us 330 us, the bound, started 0, after 623 periods
   * - load with every charge-transfer switch at a tenth of its width, the
       auxiliary devices kept (third review, R2)
     - ss_0
     - vout_v printed below 1.00 V, no abort
     - vout_v 0.792 V after 19 periods
   * - load and steady, the load deck writing its waveform
     - tt_27
     - period, ripple and efficiency within 1% to 2% of the waveform, the
       efficiency within 25% of the hand calculation, the ripple above the
       droop between transfers
     - the figures of Checks of the measures, above

The O4 case runs at ss_0 because only there do the deck's 1000 periods reach
past 330 us. At the faster corners a pump slowed this much prints no
settle_us, which fails the row by a missing figure.

Run time
--------

doc/runtime.rst gives the periods and seconds of every run, and the time of
the whole .ci/run on two cores.

Terminal voltages
-----------------

``make terminal-voltage-extracted`` reruns signoff's steady deck of the pump
at ff_0 (build/signoff/pump/spec/steady/ff_0/run.sp) for 60 ring periods with
every MOS node of the extracted pump saved, and judges the voltage across
every pair of terminals. On the run of the Results above it judged 120
devices over 52 periods at 10.69 MHz and found 0.675 V at most, across the
drain and gate of device x30 of the extracted netlist, a final PMOS between
VIN and its boosted gate node, against 1.32 V. CI
runs it after signoff in ``make test``.

Regulation bench
----------------

``benches/regulation.sp`` closes the loop around the pump. A comparator in
the bench compares VOUT with a threshold, the burst controller of
rtl/burst_controller.v parks the ring through STOP, and a reservoir
capacitor beside the 1 pF load holds the rail in the band of 1.20 V plus or
minus 60 mV. ngspice runs the controller's Verilog through its d_cosim model.

You build the controller's library and the bench's include with make.

.. list-table::
   :header-rows: 1

   * - Command
     - Output
   * - ``make controller``
     - build/controller/burst_controller.so, built by ngspice's vlnggen
       script from rtl/burst_controller.v through ``python3 -m
       irolatch.controller``, with the compiler flags of the environment
       cleared
   * - ``make junctions``
     - build/pump_bench/regulation.spice, with ``reservoir`` and
       ``threshold`` from RESERVOIR_PF and THRESHOLD_V of irolatch/sizes.py,
       written by benches/regulation_include.py

The bench wires the pump and the loop as follows.

.. list-table::
   :header-rows: 1

   * - Element
     - Bench node or value
   * - pump
     - ``xdut vin vout stop clkout 0 pump``
   * - load
     - 1 pF, the reservoir and a current sink of ``iload`` at VOUT, 0 unless
       a row sets ``at = {iload = 100e-9}``
   * - comparator
     - ABOVE at VIN while VOUT lies above the source Vreference, which holds
       the threshold
   * - controller
     - ABOVE and CLKOUT into adc_bridges that compare each with VIN / 2,
       STOP out of a dac_bridge, driven at VIN times its output, so a dead
       VIN drives nothing
   * - start
     - stage nodes and VOUT at two thirds of their ideal levels, VOUT near
       1.07 V below the band, bootstrap tops at their precharge levels

The deck finds the period on CLKOUT first, as the other decks do, and then
runs as follows.

.. list-table::
   :header-rows: 1

   * - Load
     - Run
     - Stop
   * - 100 nA or 1 uA
     - three bursts after the first park, each judged as the loop ran it
     - at the STOP rise that ends the third, plus 5 periods for the last
       peak, or when that park ends first, or at 400 CLKOUT rises or 1000
       periods of time
   * - none
     - the first burst from below, then 20 parked periods for the droop
       rate, then the reference stepped 0.1 V above VOUT so that ABOVE falls
       as if VOUT had drooped to the threshold
     - 5 periods after the step

A park with no load lasts thousands of periods, so the no-load trough is
the threshold less the droop over the restart latency and less the dip that
the first clock edges after the restart draw from VOUT. A controller that
does not restart within 5 periods of ABOVE's fall gives no trough in either
run.

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - peak_v
     - highest VOUT from its first rise through 1.14 V to the run's end
   * - trough_v
     - lowest VOUT after the first park at 100 nA, the extrapolated trough
       with no load
   * - bursts
     - STOP falls after the first park
   * - pin_uw
     - VIN times the mean input current from the second STOP rise to the
       fourth, two whole burst cycles, at 100 nA only
   * - cycle_us
     - mean burst cycle over the same window, with a load only
   * - vout_mean_v, pout_uw, efficiency_pct
     - mean VOUT over the same window, the load current times it, and that
       output power over pin_uw, with a load only
   * - pumped_periods
     - CLKOUT rises in the same window for each burst cycle, with a load
       only
   * - ripple_mv
     - highest less lowest VOUT from the second STOP rise to the run's end,
       with a load only
   * - restart_ns, turn_ns, dip_mv
     - with no load, the first CLKOUT rise and VOUT's turn upward after
       ABOVE's fall, and the dip beyond the droop
   * - fclk_mhz, periods
     - as in the other decks

The ring runs with its step capped at a hundredth of the period. The deck
lifts the cap while the pump is parked by setting ngspice's
``nostepsizelimit``, which each resume reads again. It puts the cap back 5
periods after STOP rises, for the peak that follows the park, and 2
periods before VOUT reaches the threshold by its predicted droop, because
the comparator's switch point is no breakpoint of the solver. If the
controller library is missing, the deck quits with exit code 1 before its
first run and prints no figure.

The figures below come from RESERVOIR_PF = 13 and THRESHOLD_V = 1.165 at
tt_27. The schematic runs went through the tests' run helper, one ngspice on
one core of this machine each. The extracted runs came from ``signoff sim``
of the proposed rows on a scratch copy of signoff/pump.toml.

.. list-table::
   :header-rows: 1

   * - Figure
     - Schematic, no load
     - Schematic, 100 nA
     - Extracted, no load
     - Extracted, 100 nA
   * - peak_v, V
     - 1.1996
     - 1.2063
     - 1.1938
     - 1.1947
   * - trough_v, V
     - 1.1632
     - 1.1627
     - 1.1615
     - 1.1613
   * - bursts
     - 1
     - 3
     - 1
     - 3
   * - pin_uw, uW
     - none
     - 0.233
     - none
     - 0.307
   * - cycle_us, us
     - none
     - 7.07
     - none
     - 5.58
   * - fclk_mhz, MHz
     - 6.767
     - 6.767
     - 5.889
     - 5.889
   * - periods
     - 20
     - 25
     - 26
     - 31
   * - run time, s
     - 6
     - 10
     - 12
     - 21

A schematic run with the cap kept through the parks gave the same figures to
0.03 mV and 0.01% in 21 s at 100 nA. ngspice lowers trtol to 1 for the
XSPICE elements at every resume. ``set xtrtol=7`` moved the figures by
0.04 mV and 0.08% at most and saved no time, so the deck keeps the default.

tests/test_regulation.py holds the bench to its cases at tt_27 on the
schematic pump.

.. list-table::
   :header-rows: 1

   * - Case
     - Expected
   * - a stand-in pump, VOUT from a PWL source, with its highest peak and
       lowest trough first or last
     - the highest peak and the lowest trough in either order
   * - a 1 nF reservoir at 100 nA, VOUT under 1.14 V, bound of 40 CLKOUT
       rises
     - no peak_v, trough_v or pin_uw
   * - tests/faults/controller_no_restart.patch, built into its own library
     - no trough_v at no load and at 100 nA
   * - a controller library that does not exist
     - exit code 1 and no figure
   * - pin_uw at 100 nA
     - the input charge of each burst cycle from the waveform times the
       burst rate, within 3%, and above the 4 VIN times 100 nA that the
       load alone draws
   * - the no-load trough rule applied to the 100 nA droop
     - the loaded run's trough, up to 1 mV below it and 0.2 mV above
   * - vout_mean_v, efficiency_pct, pumped_periods and ripple_mv at 100 nA
     - the same figures from the waveform, and the efficiency under the
       ideal three-stage pump's VOUT over 4 VIN
   * - 100 nA at ss_0, where a park lasts about 3 periods
     - at least 3 bursts, a trough in the band and no bound reached

At ss_0 and 100 nA a park lasts about 3 periods, under the 5 of the
settling window. A first version of the deck waited for that window and
ran into its bound of 400 CLKOUT rises after 89 parks with no figure. The
deck now ends the loaded run when the park that follows the judged bursts
ends, and the ss_0 case holds it there.

Cold-start bench
----------------

``benches/cold_start.sp`` starts the regulated pump from nothing (second
review, S1). It wires the pump, the reservoir, the comparator and the
controller as the regulation bench does, with no load current. The probe
run holds VIN to find the period. The cold-start run then steps VIN from
0 V to 0.40 V in 1 ns, with every node at zero and no .ic, as the
start-up bench does. The controller drives STOP at VIN times its output, so
it drives nothing while VIN is dead, and its bridges read a dead VIN as
unknown.

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - started
     - 1 when VOUT entered the band at 1.14 V and the ring parked once. 0
       when STOP rose before the entry, when fewer than 2 CLKOUT rises came
       in the first 20 periods, or at 1 ms or 3000 periods without entry
   * - band_us
     - time of the first sample at or above 1.14 V
   * - peak_v
     - highest VOUT from the entry to the end, 5 periods after the first
       park or when it ends
   * - fclk_mhz, periods
     - as in the other decks

The deck writes cold_start_waveform for ``make regulation-plots``. If the
controller library is missing, it quits with exit code 1 and prints no
figure. tests/test_cold_start.py runs it at tt_27 on the schematic pump.

.. list-table::
   :header-rows: 1

   * - Case
     - Expected
   * - the cold start as built
     - every node at zero when VIN steps, started 1, a peak between the
       threshold and 1.26 V
   * - the printed entry against the waveform
     - the first sample in the band lies at band_us
   * - STOP held at VIN through the cold-start run
     - started 0 and no band_us or peak_v
   * - a controller library that does not exist
     - exit code 1 and no figure

Parked-droop bench
------------------

``benches/droop.sp`` measures how fast VOUT falls while the ring is parked
(fourth review, F1, and design review, L1). VOUT and the reservoir start at
the top of the band, 1.26 V, with every stage node at its ideal level
scaled by 1.26 V over 4 VIN. The ring runs until it has given four CLKOUT
rises, which measure its period. Then STOP rises, and the deck judges 20
periods of that period after 3 more for the park.

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - droop_mv_us
     - VOUT's fall from its highest sample in the 3 periods after STOP's
       rise to the window's end, over that time, in mV per us. A rise
       prints negative
   * - droop_mv_period
     - the same per period of the measured clock
   * - clk_top_v, clkb_bottom_v
     - highest CLK and lowest CLKB in the window
   * - parked
     - 1 when CLK stays below a tenth of VIN and CLKB above nine tenths
   * - park_v, park_peak_v, fclk_mhz, periods
     - VOUT when STOP rose and its peak after, and as in the other decks

The droop starts at the peak after the park, so that it holds the charge
that a wrongly parked pump shares back from VOUT at once. A ring that gives
no four rises prints no figures. tests/test_droop.py runs it at tt_27 on
the schematic pump.

.. list-table::
   :header-rows: 1

   * - Case
     - Expected
   * - the pump as built, no load
     - parked 1, CLK low and CLKB high, droop under PARKED_DROOP_MV_US
   * - tests/faults/clocks_parked_low.patch, CLK and CLKB both parked low
     - parked 0, and a droop over 100 times the intact pump's
   * - 100 nA
     - between 100 nA over the reservoir and load with 3 pF more, and
       100 nA over them alone plus the no-load droop
   * - STOP held high from the start
     - no droop and 0 periods
   * - the rows parked_droop and parked_droop_load
     - their bound equals PARKED_DROOP_MV_US of irolatch/sizes.py
