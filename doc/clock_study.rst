Clock-path study
================

The clock generator of the pump runs from VIN = 0.40 V. This study simulates
it at schematic level on the kit's models at ss_0, tt_27 and ff_75, with the
tub and well junctions of every drawn cell attached at their drawn areas and
perimeters. The ring study measures the ring's frequency, spread and switched
capacitance for each body option. The path bench then drives the three-stage
pump of ``irolatch/ideal_pump.py`` with the whole clock path and judges the
clocks, the output and the input power against the targets below.

The clock path
--------------

.. list-table::
   :header-rows: 1

   * - Part
     - Circuit in ``irolatch/clock_study.py``
     - Body
   * - Ring
     - four ``stacked_inverter`` stages and one stacked NOR that takes STOP,
       nodes r1 to r5, STOP on VSS
     - the body option under study
   * - STOP NOR
     - the stage's two series NMOS and PMOS on A, one STOP NMOS from Y to VSS
       and one STOP PMOS in series on the VIN side. Not drawn yet
     - A devices as the ring. STOP devices take a static forward bias from the
       rails (NMOS body on VIN, PMOS well on VSS) in the dynamic and static
       options and none in the tied option. No body is on STOP
   * - CLKOUT buffer
     - two minimum stacked inverters from r1, 5 fF load
     - as the ring
   * - Bootstrap driver
     - two stacked inverters from r3 that give IN and INB, and one
       ``bootstrap`` cell
     - as the ring, the cell as drawn
   * - Phase generator
     - eight transistors. Path A is a split-gate inverter and an inverter,
       path B a split-gate inverter and an always-on transmission gate. The
       split gates take the driver's OUT (NMOS) and OUTB (PMOS). Not drawn yet
     - on the sources (finding O5)
   * - Tapered buffer, one per phase
     - a stacked inverter that gives the cell's INB, a larger one that gives
       its IN, and one ``bootstrap`` cell. OUT drives the final NMOS gate and
       OUTB the final PMOS gate
     - as the ring, the cell as drawn
   * - Final pair, one per phase
     - one NMOS from the clock net to VSS and one PMOS to VIN, 0.13 um
     - on the sources (finding O5)
   * - Pump
     - three ``cts_pair`` stages with their ``tub`` subcircuits at the pump's
       switch sizes, the ``cap_array`` pumping capacitors, the junction lines
       of every tub and n-well, 1 pF at VOUT and an optional 100 nA sink, as
       ``irolatch/study_decks.py`` writes them for both benches
     - as ``ideal_pump``

The ring study loads the ring with the driver's input stage and the CLKOUT
buffer only. The path bench places everything above, with each part on its
own VIN source (vring, vclkout, vdrive, vphase, vbuffer, vcells, vfinal and
the pump's vin), so you can read each part's charge. A zero-volt source
between each final pair and its clock net gives the charge that the pump
takes.

Junctions
~~~~~~~~~

Every ``stacked_inverter`` and ``bootstrap`` instance gets the kit's
``isolbox`` for its tub and ``ddnwpsub`` for each plain n-well, with the
sizes that its ``Geometry`` or ``Plan`` class gives for the drawn cell and
the nodes that its ``claims()`` name. These sizes equal those of
``make junctions`` for the library cells. Cells that are not drawn get
estimates. The STOP devices of the dynamic option get a tub and an n-well of
a static stage of the STOP widths. Each phase-generator PMOS and each final
PMOS gets a single-device n-well on VIN. Those wells sit on static nodes, so
they add leakage but no switched charge. The pump's tubs and wells get the
lines of ``study_decks.junction_lines``.

Running the study
-----------------

You run the path bench of the chosen ring and path with

.. code-block:: sh

   python3 -m irolatch.clock_study path --jobs 3

It runs ss_0, tt_27 and ff_75 at no load from the two-thirds start of
``ideal_pump``, and ss_0 with 100 nA from a 0.9 V start, prints each run as
it ends, then the table and every missed target. It writes
``build/clock_path/results.json`` and one run folder per deck, and exits with
1 when a target is missed or a run gives no figures. ``--out`` names another
folder.

You run the ring study with

.. code-block:: sh

   python3 -m irolatch.clock_study --low 0.3e6 --high 60e6 --jobs 3

.. list-table::
   :header-rows: 1

   * - Argument
     - Meaning
   * - ``--low``, ``--high``
     - the frequency window in Hz, from the sizing
   * - ``--jobs``
     - parallel ngspice runs, one core each
   * - ``--out``
     - output folder, ``build/clock_study`` unless given
   * - ``--bodies``
     - body options to run, all three unless given
   * - ``--rings``
     - indices of ``RING_CANDIDATES`` to run, all unless given
   * - ``--no-junctions``
     - run the rings without junctions, print their table and stop

The ring runner prints each run as it ends, then the ring table and the
rings that fit the window. It writes ``results.json`` into the output folder
and one run folder per deck. It exits with 1 when no ring fits and names the
binding constraint.

Measurements
~~~~~~~~~~~~

Each transient is bounded by a count of periods. A ring run lasts 25 periods
of its hand estimate, and a path run 12.5 periods of its ring's measured
frequency. Each figure comes from the 3rd to the 8th rising crossing of
VIN / 2 at r3. A waveform with fewer crossings within the bound raises.

.. list-table::
   :header-rows: 1

   * - Figure
     - Definition
   * - frequency
     - five periods over the time from the 3rd to the 8th rising crossing
   * - duty
     - time above VIN / 2 over the same periods
   * - switched capacitance
     - charge from the VIN sources over whole periods, over VIN and the
       period count. That is mean current times VIN over VIN^2 f
   * - path switched capacitance
     - the same over all four sources, less the charge that the pumping
       capacitors take. Each capacitor's top-plate source gives back over a
       period what it takes, so half the integral of its current's magnitude
       is the charge delivered
   * - swing
     - per period, the lowest and highest bottom-plate voltage. The study
       keeps the highest low and the lowest high
   * - edges
     - the longest 10-90% rise and fall over the counted periods, as a
       fraction of the period

Hand estimate
~~~~~~~~~~~~~

The module estimates each ring as f = I_on / (2 x 5 x k x C_node x VIN).
I_on is the harmonic mean of the stacked NMOS and PMOS pairs at
VGS = VDS = VIN with the option's bodies, and C_node is the charge that a
10 ps step of VIN on one ring node draws, with the driving stage, the next
stage and its junctions in place. k = 1, chosen from the step response, not
fitted. The node moves by VIN / 2 in C VIN / (2 I_on) at the full on
current, and its driver reaches that current only at the end of its own
input edge, which doubles the time. The hand estimate includes the
junctions even for ``--no-junctions`` runs. C_node also carries a fifth of
the gate charge of the CLKOUT buffer and the driver's input stage, which
load r1 and r3. ``test_short_ring_run_lies_near_the_hand_estimate`` ran the
tied 0.3/0.6/0.13 um ring at tt_27 at 2.774 MHz against an estimate of
3.685 MHz, a ratio of 0.753.

Body options
------------

All figures in this section come from
``python3 -m irolatch.clock_study --low 0.3e6 --high 60e6 --jobs 3``
(``build/clock_study/run.log``). The ring has 0.3 um NMOS, the PMOS width and
length given, the STOP PMOS four times the ring PMOS, and the bootstrap
driver's 0.6/1.2 um input stage and the CLKOUT buffer as load. Switched
capacitance is the ring's own at ff_75.

.. list-table::
   :header-rows: 1

   * - Body
     - PMOS / length, um
     - Node cap
     - ss_0 MHz
     - tt_27 MHz
     - ff_75 MHz
     - Spread
     - Csw fF
   * - tied
     - 0.6 / 0.13
     - 0
     - 0.143
     - 2.77
     - 23.2
     - 163
     - 35
   * - tied
     - 0.6 / 0.5
     - 0
     - 1.538
     - 6.66
     - 17.6
     - 11.4
     - 63
   * - tied
     - 0.6 / 1.0
     - 0
     - 0.886
     - 3.07
     - 6.71
     - 7.6
     - 105
   * - dynamic
     - 0.6 / 0.13
     - 2 fF
     - 0.173
     - 2.16
     - 11.5
     - 67
     - 194
   * - dynamic
     - 0.6 / 1.0
     - 0
     - 1.114
     - 2.58
     - 4.74
     - 4.3
     - 299
   * - static
     - 0.6 / 0.13
     - 0
     - 1.019
     - 12.2
     - 63.1
     - 62
     - 40
   * - static
     - 0.6 / 0.13
     - 2 fF
     - 0.751
     - 9.16
     - 48.6
     - 65
     - 51
   * - static
     - 0.6 / 0.5
     - 0
     - 7.074
     - 17.1
     - 32.3
     - 4.6
     - 81
   * - static
     - 0.6 / 1.0
     - 0
     - 3.417
     - 6.92
     - 11.4
     - 3.3
     - 141

Three results matter for the pump.

1. The kit's lv devices have a strong reverse short-channel effect. At
   ss_0 the stacked NMOS pair at VGS = 0.4 V carries 2.3 nA at 0.3/0.13 um
   and 164 nA at 0.3/0.5 um. A ring of 0.5 um or 1.0 um devices spreads
   only 3 to 12 times from ss_0 to ff_75, against 62 to 70 times at 0.13 um.
   The 64 to 79 of the third review, R3, holds for 0.13 um only.
2. With dynamic body bias each ring node carries its stage's tub and
   n-well, about 17 to 20 fF at drawn size, against the 3 fF that the plan
   assumed. The minimum dynamic ring runs at 0.17 MHz at ss_0 and its ring
   alone switches about 190 fF.
3. The tied ring at 0.13 um runs at 0.14 MHz at ss_0, below any useful
   window.

A STOP PMOS as wide as the others slowed the 0.13 um tied ring from 0.143
to 0.141 MHz at ss_0 and raised its duty at tt_27 from 0.533 to 0.538.

Frequencies without junctions
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

These come from ``python3 -m irolatch.clock_study --low 0.3e6 --high 60e6
--jobs 3 --rings 0,4,8,12 --no-junctions --out build/clock_study/bare``
(``build/clock_study/bare.log``), PMOS 0.6 um, no node capacitance. The
tied and static rings match the table above within 0.1%, since their tubs
and wells sit on static nodes. Only the dynamic rings change.

.. list-table::
   :header-rows: 1

   * - Body
     - Length, um
     - ss_0 MHz
     - tt_27 MHz
     - ff_75 MHz
     - Spread
   * - dynamic
     - 0.13
     - 0.719
     - 8.84
     - 45.5
     - 63
   * - dynamic
     - 0.26
     - 6.056
     - 21.2
     - 50.2
     - 8.3
   * - dynamic
     - 0.5
     - 6.590
     - 15.5
     - 28.0
     - 4.3
   * - dynamic
     - 1.0
     - 3.710
     - 6.96
     - 10.7
     - 2.9

With junctions the dynamic 1.0 um ring ran at 1.114, 2.58 and 4.74 MHz. The
junctions cost it a factor of 2.3 to 3.3 in frequency.

Failed runs
~~~~~~~~~~~

Nine dynamic rings stopped at ff_75 with "timestep too small", in the
ring deck or in the hand-estimate deck with its 10 ps steps. ngspice names
a source branch next to an isolbox node. The table above holds only
dynamic rings that completed at all three corners.

The working path
----------------

Circuit
~~~~~~~

The ring is the chosen one, tied bodies, 0.3 um NMOS and 1.2 um PMOS of
0.5 um length, STOP PMOS 4.8 um, no extra node capacitance. Behind it the
path keeps the shape of the architecture: input pair, driver bootstrap,
eight-transistor phase generator, and per phase a tapered buffer whose last
stage is a bootstrap cell that drives the final pair.

The final stage of the first pass drew 0.8 to 30 pF. Its bootstrap cells had
0.13 um devices. In the cell the devices that turn a final device on (PB2
for OUT, NB3 for OUTB) see a boosted gate drive, and the devices that turn
it off (NB2 and PB3) see only VIN. At 0.13 um the kit's devices carry about
20 nA per um at ss_0 with VIN on the gate, so OUT fell and OUTB rose long
after the other final device had turned on. The working path makes the cell's
devices 0.5 um long, where the reverse short-channel effect gives them tens
of times the weak-inversion current. The cell's INB comes one inverter ahead
of its IN, so NB2 and PB3 start to turn the old device off before CB1 and
CB2 boost the new one on.

A version with one bootstrap cell per final device, fed by a NAND and a NOR
of X and a late copy of X, was run at tt_27 only. Its gap left the clock net
floating while the other phase switched, and the pump dragged the floating
net to -0.20 V and to +0.57 V. It is left in the module as
``Drive(split_cells=True)`` and is not used.

Sizes
~~~~~

.. list-table::
   :header-rows: 1

   * - Name
     - Value
     - Part
   * - RING_NMOS_W, RING_PMOS_W, RING_LENGTH
     - 0.3, 1.2, 0.5 um
     - ring, each of two series devices
   * - RING_BODY
     - tied
     - ring
   * - STOP_PMOS_W
     - 4.8 um
     - STOP NOR, STOP NMOS 0.3 um
   * - INPUT_NMOS_W, INPUT_PMOS_W, INPUT_TAPER
     - 0.6, 2.2 um, 2
     - two stacked inverters from r3 to the driver bootstrap, 0.5 um
   * - DRIVER_CAP, DRIVER_DEVICE_W, DRIVER_LENGTH
     - 3.5 um, 0.5 um, 0.5 um
     - driver bootstrap, CB1 and CB2 side, NB and PB widths and length
   * - PHASE_FIRST_NMOS_W, PHASE_FIRST_PMOS_W
     - 1.2, 2.4 um
     - phase generator's split-gate inverters NA1, PA1, NB1, PB1, 0.13 um
   * - PHASE_SECOND_NMOS_W, PHASE_SECOND_PMOS_W
     - 0.3, 2.8 um
     - path A's inverter NA2 and PA2, 0.5 um
   * - PHASE_PASS_NMOS_W, PHASE_PASS_PMOS_W
     - 1.2, 2.4 um
     - path B's transmission gate NB2 and PB2, 0.5 um
   * - CELL_INB_NMOS_W, CELL_INB_PMOS_W
     - 0.6, 3.0 um
     - stacked inverter that gives the last cell's INB, 0.5 um
   * - CELL_IN_NMOS_W, CELL_IN_PMOS_W
     - 1.0, 4.0 um
     - stacked inverter that gives the last cell's IN, 0.5 um
   * - FINAL_CAP, FINAL_DEVICE_W, FINAL_LENGTH
     - 6.0 um, 0.5 um, 0.5 um
     - last-stage bootstrap cell, CB1 and CB2 side, NB and PB widths and length
   * - FINAL_NMOS_W, FINAL_PMOS_W
     - 3.0, 4.0 um
     - final pair, 0.13 um

These sizes were set on the extracted clock generator (Extraction, below),
with the driver's capacitors at 4.0 um. The switched-capacitance attempt of
doc/pump_attempts.rst then took them to 3.5 um, which held every clock row
at the seven corners. The mend at the skewed corners (Extraction, below)
then widened PA2 from 2.0 um to 2.8 um and the INB inverters' PMOS from
2.4 um to 3.0 um.
The results table, the attempts and the charge split that follow ran at the
former sizes of attempt 2, DRIVER_CAP 2.5 um, every phase generator NMOS
0.6 um and PMOS 1.2 um, FINAL_CAP 4.0 um and FINAL_NMOS_W 2.0 um, which met
every target on the schematic and missed on the extracted block.
``CHOSEN_DRIVE`` in ``irolatch/clock_study.py`` holds the sizes above.

Results
~~~~~~~

Every figure in this table comes from
``python3 -m irolatch.clock_study path --jobs 3 --out build/clock_budget/final``
(``build/clock_budget/final.log``). Each run lasted 150 periods at no load
and 200 periods at 100 nA, counted at the ring's own frequency. The figures
come from the last 5 periods of CLK, the drift from the last 10. A level is
the worst over the second half of each half period, so an overshoot after an
edge does not count. The edge is the longest 10-90% edge of CLK and CLKB,
and the skew the largest distance between a CLK edge and the opposite CLKB
edge, both as a fraction of the period. The path's switched capacitance is
its VIN charge per period less the charge that the pump takes, over VIN. The
total is Pin / (VIN^2 f), the figure of design review finding B4.

.. list-table::
   :header-rows: 1

   * - Run
     - MHz
     - Low, high mV (worst)
     - Duty CLK / CLKB
     - Edge
     - Skew
     - VOUT V
     - Drift mV
     - Pin uW
     - Path fF
     - Pump fF
     - Total fF
   * - ss_0, no load
     - 1.675
     - 0.2, 397.8
     - 0.498 / 0.485
     - 0.038
     - 0.021
     - 1.524
     - -0.00
     - 0.23
     - 352
     - 490
     - 842
   * - tt_27, no load
     - 6.766
     - 0.4, 398.6
     - 0.515 / 0.476
     - 0.038
     - 0.008
     - 1.535
     - -0.00
     - 0.98
     - 438
     - 467
     - 905
   * - ff_75, no load
     - 16.73
     - 12.4, 398.4
     - 0.539 / 0.476
     - 0.047
     - 0.008
     - 1.510
     - -0.00
     - 3.17
     - 545
     - 638
     - 1183
   * - ss_0, 100 nA
     - 1.675
     - 1.1, 396.8
     - 0.494 / 0.484
     - 0.043
     - 0.025
     - 1.446
     - 0.00
     - 0.37
     - 373
     - 841
     - 1363

Every target is met, and the runner exits with 0. The pump had the switches
of the sizes file, a 1.5 um NMOS of 0.35 um and a 15 um PMOS of 0.26 um. The
input power is 0.98 uW against 3.5 uW at tt_27 and 3.17 uW against 10 uW at
ff_75. The total at ff_75 is 1183 fF against the budget of 1200 fF.

Three figures sit close to their limits at ff_75. The CLK edge is 0.047 of
the period against 0.05, the settled CLK low is 12.4 mV against 20 mV, and
the swing is 0.966 VIN against 0.95. All three come from the smaller
last-stage capacitor, which boosts the final NMOS gate less.

The bottom plates undershoot after each edge while the other phase
switches, CLKB to -52 mV at ss_0 with no load and to -74 mV with 100 nA, and
less at the faster corners. The runner writes these extremes into
``results.json`` as min_clk and min_clkb but does not judge them.

At ff_75 the parts drew, in fF of charge per period over VIN, ring 96,
CLKOUT buffer 16, driver 98, phase generator 64, buffers 186, last cells 56
and final pairs 667, of which the pump took 638.

Switched capacitance
~~~~~~~~~~~~~~~~~~~~

The plan budgets one switched capacitance of at most 1.2 pF for the whole
pump at ff_75 (design review, finding B4). The runner prints it as the
total, Pin / (VIN^2 f), and misses the target above 1200 fF at ff_75. You
try other path sizes without editing the module with ``--drive``, which
takes name=value pairs of ``Drive`` fields:

.. code-block:: sh

   python3 -m irolatch.clock_study path --jobs 3 --out build/clock_budget/attempt2 \
       --drive final_cap=4,driver_cap=2.5,input_taper=2,input_pmos_w=2.2

Starting point
^^^^^^^^^^^^^^

The former chosen path, run with the present switches
(``build/clock_path/results.json``), drew 1578 fF at ff_75. Of that the
final pairs took 855 fF, 622 fF of which went into the pump, and the phase
generator 182 fF.

Where the charge went
^^^^^^^^^^^^^^^^^^^^^

Two losses stood out, and both were measured.

Shoot-through in the boosted stages. The final pairs' supply gives the
charge that the clock nets take on their rising edges, so its charge less
the pump's share is crowbar current and drain charge. It fell from 233 fF
with 6 um last-stage capacitors to 47 fF with 4 um ones and a 2.5 um driver
capacitor, in 120-period ff_75 runs of
``build/clock_budget/scratch/probe.py``, and is 29 fF in the final run. Shrinking the driver
capacitor from 4 um to 2.5 um cut the phase generator, whose 0.13 um
split-gate inverters take the driver's boosted outputs, from 182 fF to
85 fF. The runs do not separate whether the lower boost shortens the
overlap or weakens the incoming device.

Slow and skewed clocks at the pump. The same pump with ideal clocks at
ff_75 and 16.52 MHz, 150 periods, ``build/clock_budget/scratch/ideal.py``,
drew the following outgoing clock charge over VIN.

.. list-table::
   :header-rows: 1

   * - Clocks
     - Pump fF
   * - edges 1% of the period
     - 415
   * - edges 3.5%
     - 496
   * - edges 3.5%, CLKB 1.6% of the period late
     - 588
   * - for comparison, the former path's own clocks in its path run
     - 622

So about 80 fF of the pump's share goes with edges of 3.5% against 1%, and
about 90 fF with a skew of 1.6%. A wider final pair bought little of it
back. Final pairs of 3/6 um and 4/8 um cut the pump's share from 622 to 603
and 597 fF but added more in the cells and in shoot-through, 1284 and
1365 fF in all against 1243 fF.

Attempts
^^^^^^^^

Each attempt is a full run of the runner with ``--drive``. Sizes not named
keep the former chosen path's values.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Sizes changed
     - ss_0 fF
     - tt_27 fF
     - ff_75 fF
     - ss_0 100 nA fF
     - Targets
   * - 1
     - INPUT_PMOS_W 2.2, INPUT_TAPER 2, DRIVER_CAP 2.5, PHASE 0.8 / 1.6,
       FINAL_CAP 3.5
     - 914
     - 936
     - 1172
     - 1409
     - ss_0 100 nA CLK edge 0.0532 above 0.05
   * - 2
     - INPUT_PMOS_W 2.2, INPUT_TAPER 2, DRIVER_CAP 2.5, PHASE 0.6 / 1.2,
       FINAL_CAP 4.0
     - 842
     - 905
     - 1183
     - 1363
     - every target met

Attempt 1 ran with ``--out build/clock_budget/attempt1`` and attempt 2 with
``--out build/clock_budget/attempt2``. Their logs are
``build/clock_budget/attempt1.log`` and ``attempt2.log``. Attempt 1 also
had the settled CLK high at ss_0 at 388.3 mV and the swing at ff_75 at
0.960 VIN. Attempt 2 is the chosen path, and the final run above repeats it
with every figure the same. No third attempt was made.

What binds
^^^^^^^^^^

The ring and the CLKOUT buffer draw 112 fF, and the study may not change
them. The pump's share, 638 fF, is the largest part, and the edges and
skew of the clocks set it. The last-stage capacitor binds the rest. At
3.5 um the ss_0 edge with 100 nA missed its target, and at 4.0 um the
ff_75 edge, low level and swing are close to theirs. Shrinking the cells'
input inverters to 0.7 / 2.8 um saved 21 fF but gave a 0.0504 edge at ff_75
in a 120-period run. Changing the INB inverter's PMOS to 1.8 or 3.2 um
skewed the clocks by 2.5 to 3.9% of the period and raised the total to
1323 and 1237 fF.

Extraction
----------

The clock path is built as the block clockgen (irolatch/blocks/clockgen.py)
from ring_oscillator, the driver's input pair, the driver bootstrap cell,
phase_generator and buffers. Its clock bench, benches/clock.sp, drives the
three-stage pump with the block, attaches the junctions of the block and the
pump by hierarchical name, and prints fclk_mhz, swing_pct, duty_clk_pct,
duty_clkb_pct, cross_pct, pin_uw and parked, and the park and restart
figures below. The rows clock_frequency, clock_swing, clock_duty,
clock_duty_b and clock_parked of signoff/pump.toml hold it to the sizing's
budgets at the seven corners.

.. list-table:: clock rows on the extracted block, ``signoff run signoff/pump.toml``, seven corners
   :header-rows: 1

   * - Figure
     - Former sizes
     - Sizes before the mend
     - Row
   * - fclk_mhz
     - 1.40 to 15.3
     - 1.40 to 15.3
     - 0.484 to 74.9, met
   * - swing_pct
     - 64.4 to 86.9
     - 96.8 to 99.8
     - at least 95, met
   * - duty_clk_pct
     - 60.1 to 64.7
     - 49.6 to 53.2
     - 45 to 55, met
   * - duty_clkb_pct
     - 27.4 to 46.5
     - 46.7 to 48.4
     - 45 to 55, met
   * - parked
     - 1 at every corner
     - 1 at every corner
     - at least 1, met

The sizes before the mend met every row at every corner. The closest
figures were the CLK duty of 53.2% and the swing of 96.8% at ff_75, and the
CLKB duty of 46.7% at ff_0. That column comes from the .ci/run of 9175870
on two cores. The present sizes follow in Mend at the skewed corners. Runs before the benches solved with KLU and shunted every node
gave a swing of 97.5% at ff_75.

Park and restart
~~~~~~~~~~~~~~~~

The burst controller's band rests on two latencies of the block, which the
clock bench times from the STOP pulse that it already applies. STOP rises
about 50 periods into the run and stays high for about 10 periods. Each
figure counts from STOP's crossing of VIN / 2 to crossings of VIN / 2 on CLK
and CLKB, interpolated between time points, in periods of the counted
window.

.. list-table::
   :header-rows: 1

   * - Figure
     - Definition
     - Printed when
   * - park_rises
     - CLK rises after STOP rises, until STOP falls. The pump still pumps
       in these periods
     - STOP falls within the run, or the clocks are parked at its end
   * - park_periods
     - time from STOP's rise to the last CLK or CLKB edge before the park.
       A ring that parks at once gives less than 1
     - CLK stays low and CLKB high, with no edge, over the period before
       STOP falls
   * - restart_periods
     - time from STOP's fall to the first CLK rise
     - STOP falls and CLK rises within the run

The run log also gives the time from STOP's fall to the second CLK rise,
where the first whole period after the restart ends. The rows
clock_park_rises (at most 1), clock_park_time (at most 1.5) and
clock_restart (at most 1.5) of signoff/pump.toml hold the figures to the
budgets CLOCK_PARK_RISES and CLOCK_RESTART_PERIODS of irolatch/sizes.py, from
which the sizing sizes the regulation loop (doc/regulation.rst).

.. list-table:: park and restart on the schematic, ``signoff sim`` with ``--schematic``, one STOP phase per corner
   :header-rows: 1

   * - Corner
     - MHz
     - park_rises
     - park_periods
     - restart_periods
     - first whole period ends
   * - tt_27
     - 6.772
     - 1
     - 0.818
     - 0.910
     - 1.902
   * - tt_0
     - 5.268
     - 1
     - 0.836
     - 0.913
     - 1.905
   * - tt_75
     - 9.652
     - 1
     - 0.834
     - 0.899
     - 1.892
   * - ss_0
     - 1.677
     - 1
     - 0.826
     - 0.895
     - 1.890
   * - ss_75
     - 4.701
     - 1
     - 0.808
     - 0.902
     - 1.895
   * - ff_0
     - 11.97
     - 1
     - 0.856
     - 0.917
     - 1.908
   * - ff_75
     - 16.74
     - 1
     - 0.812
     - 0.896
     - 1.889

A recount of the saved STOP, CLK and CLKB waveforms with numpy gave the
same figures within 3e-6 periods at every corner, the digits that the deck
prints.

The park depends on where in the period STOP rises, and the deck applies one
phase. Scratch copies of the deck that moved STOP's rise in eighths of a
period, at tt_27, ss_0 and ff_75, gave park_rises of 0 or 1 and
park_periods from 0.13 to 0.85. The restart starts from the parked state, so
it hardly moves with the phase, 0.895 to 0.910 periods.

On the extracted block, ``signoff sim signoff/pump.toml clock`` at the seven
corners on 2026-12-24 gave park_rises 1, park_periods 0.781 to 0.928 and
restart_periods 0.950 to 0.975.

Cause of the misses
~~~~~~~~~~~~~~~~~~~

At the former sizes the extracted block put 5 fF to 10 fF of wiring on
every boosted and phase node: 8.8 fF on GN, 9.3 fF on GP, 7.6 fF on each of
the phase generator's inner nodes A1 and B1, 9.6 fF and 9.8 fF on A and B,
and 7.8 fF to 8.9 fF on each last-stage cell's outputs
(build/signoff/pump/netlists/clockgen.spice). Most of it lies inside the
bootstrap cell and the phase generator, whose Metal3 buses run the length of
their rows, and not in the block's own wiring. A probe of the extracted
block at the seven corners, the signoff deck with the internal nodes saved,
showed three effects.

- The driver's 2.5 um capacitors lifted GN only to 0.44 V to 0.47 V and GP
  only to -0.03 V to -0.07 V, against 0.64 V and -0.20 V on the schematic.
- Path B's transmission gate, with its gates on the rails, could not move
  B's 10 fF. B settled at 31% of VIN at ss_0 and 68% at tt_27, while path
  A's inverter settled fully but left A high for only 36% to 40% of the
  period. A's duty lay 13 to 17 points under B's at ss_0 and tt_27.
- The last-stage cells lifted the final gates to 0.58 V instead of 0.70 V,
  so the final edges took most of a half period and the settled levels
  missed.

The mend was sized on the extracted netlist itself, with the widths and
capacitor sides of the probe's deck changed in place and every corner rerun
(scratch runs, not committed). Larger capacitors alone did not move the
duty. The transmission gate and its driver had to grow together, and a
lopsided inverter in path A centred the CLK duty. A 3 um final NMOS was
needed for the swing at ff_75, where CLKB had already fallen about 17 mV
inside the settled window before its fall.

.. list-table:: sizings tried on the extracted netlist, CLK / CLKB duty in %, lowest swing in %
   :header-rows: 1

   * - Sizes changed from the former ones
     - ss_0
     - tt_27
     - ff_75
   * - none
     - 64.7 / 27.3, 75
     - 62.6 / 44.3, 84
     - 61.5 / 46.8, 77
   * - PA2 2.0 um
     - 60.6 / 30.8, 82
     - 57.3 / 43.5, 85
     - 58.1 / 46.3, 79
   * - TG 1.2 / 2.4 um
     - 65.4 / 22.1, 60
     - 62.3 / 41.6, 83
     - 61.4 / 45.4, 78
   * - first stage and TG 1.2 / 2.4 um, PA2 2.0 um
     - 57.7 / 40.2, 89
     - 56.6 / 42.3, 85
     - 58.0 / 45.6, 80
   * - the same, driver capacitors 4 um
     - 51.5 / 47.9, 91
     - 54.4 / 47.5, 85
     - 56.7 / 48.0, 78
   * - the same, last-stage capacitors 6 um
     - 52.3 / 48.5, 97
     - 54.3 / 48.0, 95
     - 56.4 / 48.2, 94
   * - the same, NA2 0.3 um
     - 49.9 / 47.7, 98
     - 52.0 / 47.9, 96
     - 53.6 / 48.1, 94
   * - the same, final NMOS 3 um (chosen)
     - 49.5 / 47.3, 98
     - 51.4 / 47.0, 98
     - 53.0 / 47.1, 97

The chosen sizes went into ``CHOSEN_DRIVE``, the sizing code wrote them into
the sizes file, every cell was regenerated, and the signoff run above judged
the new extraction.

Mend at the skewed corners
~~~~~~~~~~~~~~~~~~~~~~~~~~

The corner crossings (doc/crossings.rst) ran the extracted block at skewed
corners, where the sizes above missed. With fast NMOS and slow PMOS the
CLKB duty fell to 42.86% at fs_0, 42.90% at fs_27 and 43.05% at fs_75, and
the swing to 94.33% at fs_75. CLKB rose late there, since the stacked 2.4 um
PMOS pair of buffer B's INB inverter lifted its node in 53.7 ns at fs_27
against 32.4 ns at tt_27. Chain A lost as much, but path A's lopsided
inverter lowered A's duty at fs by about the same, which kept CLK centred.

A sizing study changed widths in place in the extracted netlist of the clock
deck at thirteen corners (doc/crossings.rst, Mends tried). Widening the INB
PMOS of both chains to 3.0 um lifted the CLKB duty by 4 to 5 points, and
widening PA2 to 2.8 um pulled the CLK duty back by about as much. Both
sizes are parameters of the generator. They went into ``CHOSEN_DRIVE`` as
``gate_pmos_w`` and ``phase_second_pmos_w``, ``make sizes`` and ``make
cells`` renewed the sizes file and the committed netlists, and the INB
inverter's cell took the name stacked_inverter_tied_n0p6_p3_l0p5. The
redrawn and extracted block gave the figures below, from ``signoff sim
signoff/crossings.toml clock --corner NAME --samples 0`` at each corner on a
scratch copy of ae29e53 with the change, on 2026-12-24. The .ci/run of
f827d07, which holds the change, gave the same figures at the seven corners
and at fs_0, fs_75 and sf_0.

.. list-table:: clock figures of the extracted block before and after the mend
   :header-rows: 1

   * - Figure
     - Before, seven corners
     - After, seven corners
     - Before, fs and sf
     - After, fs and sf
   * - duty_clk_pct
     - 49.79 to 53.13
     - 50.84 to 53.42
     - 48.62 to 52.28
     - 50.75 to 52.80
   * - duty_clkb_pct
     - 46.69 to 47.84
     - 49.93 to 51.61
     - 42.86 to 51.31
     - 46.89 to 53.77
   * - swing_pct, lowest
     - 96.59 at ff_75
     - 97.12 at ff_75
     - 94.33 at fs_75
     - 96.36 at fs_75
   * - pin_uw at tt_27 and ff_75
     - 1.874, 5.330
     - 1.776, 5.097
     -
     -

The frequency did not move. The clock generator draws less at both
corners, and this study did not trace why.
The rows clock_duty_b and clock_swing hold the seven corners, and the rows
crossing_clock_duty_b and crossing_clock_swing of signoff/pump.toml hold
fs_0, fs_75 and sf_0, which signoff/pump.toml now defines, so CI judges
every row there.

Power split
~~~~~~~~~~~

The clock generator's own power, the pin_uw of the bench, is VIN times the
mean current of the block, which also carries the charge that the clocks
deliver into the pump. Over VIN^2 f it gives the switched capacitance of
the clock generator with the pump's share. The sizing predicts it from the
path bench's switched capacitance and the pump's own.

.. list-table:: switched capacitance and power, present sizes
   :header-rows: 1

   * - Corner
     - Predicted, ``make sizes``
     - Schematic path, ``--out build/clock_budget/extracted_sizes``
     - Extracted, ``signoff run signoff/pump.toml``
   * - tt_27
     - 0.993 pF, 1.08 uW at 6.77 MHz
     - 1.30 pF, 1.41 uW at 6.77 MHz
     - 2.01 pF, 1.90 uW at 5.90 MHz
   * - ff_75
     - 1.25 pF, 3.37 uW at 16.7 MHz
     - 1.59 pF, 4.25 uW at 16.7 MHz
     - 2.20 pF, 5.38 uW at 15.3 MHz

The schematic path splits its charge at ff_75 as ring 96 fF, CLKOUT buffer
16 fF, driver 127 fF, phase generator 152 fF, buffers 210 fF, last cells
73 fF and final pairs 915 fF, of which the pump took 684 fF. The extracted
bench does not split by part. In the probe above, the extracted block
drew about 1.58 pF per period at ff_75 with the schematic pump and about
2.25 pF with the extracted pump, so about 0.65 pF of the extracted figure
comes from the pump's own extracted cells, whose capacitor array carries
about 57 fF of wiring on each bottom plate.

The plan's budget of 1.2 pF at ff_75 (design review, finding B4) is missed
by the prediction (1.25 pF), the schematic path (1.59 pF) and the extracted
block (2.20 pF). The former sizes had met it on the schematic only (1.18 pF)
and drew 2.02 pF on the extracted block. The sizes that meet the clock rows
cost about 0.4 pF more on the schematic, and the budget is not eased. The
miss is listed as ``miss:switched_budget``. The specification's power rows
keep room, 1.90 uW against 5 uW at tt_27 and 5.38 uW against 15 uW at
ff_75, but they are judged on the whole pump, which is not placed yet.

The path run at the present sizes misses two of the study's own targets
and exits with 1: the total of 1589 fF at ff_75 against 1200 fF, and the
CLK to CLKB skew of 0.0514 of the period at ss_0 with 100 nA against 0.05.
The skew target is the study's and no row of signoff/pump.toml, and the
extracted block's duty rows hold.

Terminal voltages
~~~~~~~~~~~~~~~~~

``make terminal-voltage-extracted``
(``python3 -m irolatch.checks.terminal_voltage extracted``) reruns
signoff's ff_0 clock bench deck on the extracted clock generator and pump
for 60 ring periods with every MOS node saved, and judges the largest
voltage across two terminals of every device over the whole periods. It
found 0.679 V across a final PMOS, from VIN to the boosted gate node GP_A at
about -0.28 V, in 52 periods at 10.69 MHz, against 1.32 V. The largest in
the pump's cells was 0.467 V, from the bench's start at two thirds of the
ideal levels, which does not reach the steady state in 5 us.

Window
------

``make sizes`` (``python3 -m irolatch.sizing build/sizes.py``) finds the
window from the chosen pump switches, a 1.5 um NMOS of 0.35 um and a 15 um
PMOS of 0.26 um, and the path's switched capacitance of the run at the
present sizes, ``--out build/clock_budget/extracted_sizes``.
doc/sizing.rst explains how.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - lowest clock of the 100 nA row at ss_0, at 0.38 V swing, duty 0.45
       or 0.55 and 1.5 times current margin
     - 0.484 MHz
   * - highest clock of the 15 uW row at ff_75
     - 74.9 MHz
   * - window ratio
     - 155
   * - ring with its path, ss_0 and ff_75
     - 1.677 MHz and 16.73 MHz
   * - ring spread, and the spread times 1.25 squared
     - 9.98 and 15.6
   * - ring over the low end at ss_0
     - 3.47
   * - high end over the ring at ff_75
     - 4.48

The window exceeds the ring's spread with margin at both ends. The tied ring
of 0.5 um devices is the chosen option: it spreads 10 times where every
0.13 um option spread 62 to 163 times, it carries no tub, so it adds no
junction to its nodes and no forward bias, and its STOP devices need no body
bias. The pump sizing assumes the lowest swing of 0.38 V and the duty range of
0.45 to 0.55. The path bench at the present sizes measured a settled swing of
at least 0.990 VIN and duties of CLK and CLKB from 0.465 to 0.520 at the
three corners, and the extracted block's rows above hold at all seven.

Predictions
-----------

The sizing predicts these figures at the chosen sizes. Each is compared with
one simulation in ``tests/test_sizing_predictions.py``, within 40% unless the
line says otherwise. The numbers come from
``python3 -m pytest -s tests/test_sizing_predictions.py``.

.. list-table::
   :header-rows: 1

   * - Figure
     - Predicted
     - Simulation
     - Simulated
   * - fclk at ss_0, tt_27, ff_75 (hand estimate)
     - 1.976, 7.484, 16.87 MHz
     - the chosen ring at ss_0 with its loads, ``run_ring``
     - 1.675 MHz at ss_0
   * - pump switched capacitance, tt_27
     - 0.338 pF
     - ideal-clock pump, charge that leaves the clock sources
     - 0.337 pF
   * - pump input power, ff_75, 16.7 MHz
     - 0.948 uW
     - ideal-clock pump with the clocks counted as CMOS drivers
     - 1.110 uW
   * - whole pump input power, tt_27, no load
     - 0.841 uW
     - this study's path bench, ``run_path``
     - 0.980 uW
   * - whole pump input power, ff_75, no load
     - 2.41 uW
     - not compared separately, the path bench above gave 3.17 uW
     - 3.17 uW
   * - no-load output, tt_27
     - 1.555 V
     - ideal-clock pump, gain over VIN within 5%
     - 1.554 V
   * - output drop at 100 nA, ss_0, 1.68 MHz
     - 63 mV
     - ideal-clock pump from 0.9 V
     - 61 mV
   * - output at the worst clock, ss_0, 0.484 MHz, 0.38 V, duty 0.45 and
       0.55
     - 1.275 V
     - ideal-clock pump, judged against the 1.00 V row
     - 1.212 V at both duties
   * - settling, ss_0, 1.68 MHz
     - 9.6 us
     - ideal-clock pump from zero
     - 22.1 us, missed and listed as ``miss:sizing_settling``
   * - settling with CTS widths cut to a tenth, ss_0
     - 70.5 us
     - ideal-clock pump from zero
     - 85.5 us
   * - floating body step at turn-off, NMOS and PMOS, ss_0
     - -0.5 and 34.0 mV
     - one latched stage, within 40% or 10 mV
     - 5.7 and 36.9 mV

What was not run
----------------

- No layout, no extraction. The STOP NOR, the phase generator, the final
  pair and the NAND and NOR are not drawn, so their junctions are estimates.
- One set of path sizes was run at all three corners. The bootstrap
  capacitors and the final pair were not shrunk towards the targets, so
  smaller ones may meet them too.
- The pump's switches come from ``irolatch/study_decks.py``, which reads the
  sizes file.
- No Monte Carlo, no corner other than ss_0, tt_27 and ff_75, and VIN at
  0.40 V only.
- STOP high, the parked state, and start-up from zero were not run.
