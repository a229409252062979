Pump sizing
===========

The sizing code, ``irolatch/sizing.py``, chooses the charge-transfer switches
of the pump, predicts the pump's figures at those sizes and writes the sizes
file. You run it with

.. code-block:: sh

   make sizes

which runs ``python3 -m irolatch.sizing build/sizes.py``. It prints every
candidate it measured, the chosen switches, the frequency window, the ring's
spread and every prediction, and writes ``build/sizes.py``. The build never
writes ``irolatch/sizes.py``. When you mean to change the sizes, copy
``build/sizes.py`` over it and run ``make cells``. Signoff's rebuilt check
compares the two files, so a sizes file that no longer follows from the code
fails the run. A planted fault may patch ``irolatch/sizes.py``, and its build
keeps the patch (third review, R4).

Every figure on this page comes from ``make sizes`` on the committed code,
unless a line names another command.

What it measures
----------------

All device figures come from ngspice operating points of sg13_lv_nmos and
sg13_lv_pmos at ss_0, tt_27 and ff_75, with the model sections that signoff
loads (``irolatch/corners.py``).

.. list-table::
   :header-rows: 1

   * - Figure
     - Bias
     - Use
   * - Cgs, Cgd, Cgb, Csb, Cdb of each switch and auxiliary device
     - off just after turn-off (gate and p-side at the body, q-side VIN away),
       and on with VIN of gate drive and 20 mV across
     - alpha, node parasitic, switched capacitance
   * - saturated current of each switch
     - gate drive VIN, 0.38 V and 0.36 V, 0.2 V across, body on source
     - current margin, weak-inversion slope nVt, settling
   * - leakage of each switch
     - off with VIN across
     - input power
   * - tub and n-well junction capacitance
     - 0.4 V reverse, small signal at 1 kHz, at the areas and perimeters that
       ``tub.Geometry`` and ``cts_pair.WellGeometry`` draw
     - the stray term C_s of alpha
   * - one cap_cmim unit
     - small signal at 1 kHz
     - the pumping capacitance C

PSP103 reports the intrinsic charge terms, the overlaps and the junctions
apart. ``irolatch/operating_point.py`` adds them per terminal pair.

How it chooses
--------------

The kit's low-voltage devices carry far more current in weak inversion at
longer channels. At ss_0 and 0.38 V of gate drive an NMOS carries 34 nA per
um at 0.13 um and 1.07 uA per um at 0.35 um, and a PMOS 15 nA and 46 nA per
um (a sweep of ``operating_point.current_devices`` at 10 um). The sizing
therefore searches lengths as well as widths.

1. It measures a 10 um switch of each kind at 0.13, 0.18, 0.26, 0.35 and
   0.5 um at ss_0.
2. For every PMOS length and every PMOS width from 5 um to 60 um in 5 um
   steps it pairs the NMOS length and width, on a 0.5 um step, of least gate
   capacitance that carries twice the PMOS current at the lowest swing.
3. It measures all 60 pairs at the three corners in one deck per corner.
4. For each pair it finds the window. The low end is the lowest clock at which
   the 100 nA row holds at ss_0 with the worst clock (swing 0.38 V, duty 0.45
   or 0.55) and 1.5 times current margin in both switches. The high end is
   the highest clock at which the input power at ff_75 stays within the
   specification's 15 uW.
5. It takes the pair of least gate area whose window is within 95% of the
   widest, and judges it against the ring's spread with 1.25 times margin at
   each end.

Wider switches lower the low end, but their gate capacitance divides the
swing and costs power, so the window is flat over a wide range of sizes
(a ratio within 95% of the widest for PMOS widths of 15 um to 30 um).

The current margin
~~~~~~~~~~~~~~~~~~

A latched branch passes I_L / (2 f) of charge in each period. While it does,
its node falls by x = I_L / (2 f C) and the opposite node, the switch's gate,
rises by as much, so the gate drive runs from s + x down to s - x, where s is
the coupled swing. In weak inversion the switch must then carry, at the full
drive s,

   I(s) = C nVt (u - 1/u) / (2 t_on),   u = exp(x / nVt)

within the on time t_on = duty / f. The sizing asks 1.5 times that of both
switches at s = 0.38 V C / (C + C_p) and duty 0.45 (third review, R1).

The output equation
~~~~~~~~~~~~~~~~~~~

Equation (1) of the reference paper, Section 2.1, written for N = 3 latched
stages of two branches, with alpha_p = C_p / C, is

   Vout = VIN + N s / (1 + alpha_p) - N I_L / (2 f C (1 + alpha_p))

C_p is the parasitic of one pump node as it divides the clock swing. Node P
carries the gates of N2, P2 and their auxiliary devices, whose sources sit on
Q, and is the source of N1, P1 and theirs, whose gates sit on Q. P and Q
swing in opposite directions, so those gate to source capacitances count
twice. The gate to drain and gate to body parts and the q-side junctions on P
go to nodes that hold still. The sizing takes every device in its off state,
with 5 fF of wiring. With the mean of the on and off states the pump's
switched capacitance came out 45% above the ideal-clock pump's at tt_27 (with
an earlier 10 um PMOS of 0.26 um), and with the off state it lies within 30%
of the swing division of a single-stage run.

The bulk divider alpha
~~~~~~~~~~~~~~~~~~~~~~

Equation (5) of the reference paper, Section 2.2, with the tub junction as
its C_s term, is

   alpha = (Csb(N2) + Cdb(Nb2) + C_s) / (Cgb(N2) + Cgb(Nb2) + Cdb(N2))

The sizing takes Cdb of the switch in the denominator, as equation (4) has it,
since equation (5) as printed repeats Cdb of the auxiliary device there.

.. list-table::
   :header-rows: 1

   * - ss_0
     - q side
     - gate side
     - p side
     - C_s
     - alpha
   * - NMOS switch, tub junction
     - 0.79 fF
     - 0.82 fF
     - 0.57 fF
     - 15.9 fF
     - 12.1
   * - PMOS switch, n-well junction
     - 4.65 fF
     - 7.35 fF
     - 3.48 fF
     - 16.3 fF
     - 1.9

The paper assumes alpha much less than 1. Here the tub junction makes alpha
about 12, so equation (6), V_b = V_p / (1 + alpha), read from zero charge,
would put the floating body near a twelfth of V_p. That reading does not hold
in the pump. While the switch conducts, the auxiliary device ties the body to
the lower terminal, and C_s to the ring holds that charge when the switch
turns off. The body then moves only by charge division of its terminals'
steps, (C_q dV_q + C_g dV_g + C_p dV_p) / C_T, and the q-side and gate-side
steps are equal and opposite. So a large alpha keeps the off-state body near
its on-state level, which is the lower terminal, and it is harmless. The
on-state body is the lower terminal itself, as long as the auxiliary device
recharges C_T within the on time.

One run of a single latched stage at ss_0 and the window's low end checks
both (``tests/test_sizing_predictions.py``). At turn-off the NMOS body stepped
5.7 mV against a predicted -0.5 mV, and the PMOS n-well 36.9 mV against a
predicted 34.0 mV, towards reverse bias. At the end of its on phase the NMOS
body sat within 1 uV of Q. The sizing therefore keeps the auxiliary width at
a tenth of the switch, at least the core's 0.3 um, and the tub at the size
that the switch needs.

The chosen sizes
----------------

.. list-table::
   :header-rows: 1

   * - Switch
     - Width
     - Length
     - Fingers
     - Auxiliary
   * - NMOS, each in its tub
     - 1.5 um
     - 0.35 um
     - 1
     - 0.3 um
   * - PMOS, each in its n-well
     - 15 um
     - 0.26 um
     - 3
     - 1.5 um

The tub rings and buried layers are on VOUT. You rerun the choice with
``python3 -m irolatch.ideal_pump study c --folder build/ideal_pump/c2
--workers 3``, which starts the pump from zero with no load and overloads it
with 1 uA from the two-thirds start, at ss_0 and ff_75 and at the ring's
clock of each corner, once with the rings on VOUT and once on each stage's
own output.

.. list-table::
   :header-rows: 1

   * - Run
     - Rings on VOUT
     - Rings on stage outputs
   * - start-up, ss_0, 1.675 MHz
     - 12.5 mV, no abort
     - 269 mV, no abort
   * - start-up, ff_75, 16.73 MHz
     - 9.8 mV, no abort
     - 9.7 mV, no abort
   * - overload, ss_0
     - 377 mV, aborted
     - 731 mV, aborted
   * - overload, ff_75
     - -252 mV, no abort
     - -238 mV, no abort

Each figure is the largest forward bias of any tub's p-well over its ring
during the run. Rings on the stage outputs forward-biased stage 1's tubs by
269 mV during the start-up at ss_0, so the rings go on VOUT. An overload at ss_0
collapses the output within a few periods with either net, forward-biases a
tub and aborts the run, so every bench stops once its failure is decided
(third review, R2).

The window
----------

.. list-table::
   :header-rows: 1

   * - Bound
     - Frequency
     - What binds
   * - lowest clock of the 100 nA row at ss_0
     - 0.484 MHz
     - the switches' current margin at 0.38 V and duty 0.45
   * - highest clock of the 15 uW row at ff_75
     - 74.9 MHz
     - 1.25 pF switched, of which the clock path's 0.904 pF

The window spans a ratio of 155. The clock-path study's ring runs at 1.677,
6.772 and 16.73 MHz at ss_0, tt_27 and ff_75 with the path and pump as load,
a spread of 9.98. With 1.25 times margin at each end the window must exceed
15.6, and the ring sits 3.47 times above the low end and 4.48 times below the
high end. The path's switched capacitance comes from the run at the sizes
that the extracted clock generator needed (doc/clock_study.rst, Extraction). The sizes file carries the two bounds, the lowest swing of 0.38 V
and the duty range of 0.45 to 0.55 as CLOCK_LOW_HZ, CLOCK_HIGH_HZ,
CLOCK_SWING_MIN, CLOCK_DUTY_MIN and CLOCK_DUTY_MAX, for the clock generator's
own rows.

Predictions
-----------

Each kind of predicted figure is compared with one schematic simulation in
``tests/test_sizing_predictions.py``, within 40% unless the line says
otherwise. The simulations run the ideal-clock pump of
``irolatch/ideal_pump.py``, three ``cts_pair`` stages with their tub and
n-well junctions and the kit's cap_cmim, or one latched stage. The figures
below come from ``python3 -m pytest -s tests/test_sizing_predictions.py``.

.. list-table::
   :header-rows: 1

   * - Figure
     - Predicted
     - Simulated
     - Verdict
   * - ring frequency, ss_0, hand estimate of doc/clock_study.rst
     - 1.976 MHz
     - 1.675 MHz
     - within 40%
   * - share of the clock swing lost at a node, ss_0
     - 0.0407
     - 0.0316
     - within 40%
   * - pump switched capacitance, tt_27, 6.77 MHz
     - 0.338 pF
     - 0.337 pF
     - within 40%
   * - pump input power with CMOS clock drivers, ff_75, 16.7 MHz
     - 0.948 uW
     - 1.110 uW
     - within 40%
   * - whole pump input power with the clock path, tt_27, no load
     - 0.841 uW
     - 0.980 uW
     - within 40%
   * - no-load output, tt_27, 6.77 MHz
     - 1.555 V
     - 1.554 V
     - gain over VIN within 5%
   * - output drop at 100 nA, ss_0, 1.68 MHz
     - 63 mV
     - 61 mV
     - within 40%
   * - output at the worst clock, ss_0, 0.484 MHz, 0.38 V, duty 0.45 and 0.55
     - 1.275 V
     - 1.212 V and 1.212 V, not falling
     - above the 1.00 V row
   * - settling from zero, ss_0, 1.68 MHz
     - 9.6 us
     - 22.1 us
     - missed, listed as miss:sizing_settling
   * - settling with CTS widths cut to a tenth
     - 70.5 us
     - 85.5 us
     - within 40%
   * - body step at turn-off, NMOS and PMOS
     - -0.5 and 34.0 mV
     - 5.7 and 36.9 mV
     - within 40% or 10 mV

The ideal sources take back on a fall the energy they gave on a rise, so
the pump's switched capacitance is counted as CMOS drivers would draw it, the
charge that leaves each clock source, over the swing (``driven_pf``).

The settling model steps the pump half a period at a time. Each transfer runs
through a weak-inversion switch that carries at most its saturated current,
so a start from zero is current-limited. It follows the pump with switches at
a tenth, but it puts the intact pump at 90% in less than half the simulated
time, so something other than the switches' transfer slows the intact start.

The sizing takes the clock path's switched capacitance and frequency at the
three corners from the path bench of doc/clock_study.rst as inputs. Its
whole-pump input power is therefore checked against that bench only at
tt_27, and its pump part against the ideal-clock pump at ff_75. The predicted
input power is 0.84 uW at tt_27 and 2.41 uW at ff_75, against the
specification's 5 uW and 15 uW.

What was not done
-----------------

- The sizing predicts fclk at the three corners with the clock-path study's
  hand estimate of the chosen ring (1.976, 7.484 and 16.87 MHz at ss_0, tt_27
  and ff_75) and compares it with a ring run at ss_0 only. It judges the
  window with the path bench's simulated frequencies, which it takes as
  inputs.
- No Monte Carlo, no corner other than ss_0, tt_27 and ff_75, and VIN at
  0.40 V only.
- The wiring of 5 fF per node is an estimate until the pump is extracted.
- A tenth of the 1.5 um NMOS switch is 0.15 um, below the core's 0.5 um
  finger, so the CTS fault cannot be drawn at these sizes. The benches run it
  as a model switch.
