Corner crossings
================

The pump and its clock generator are signed off at the seven corners of the
specification (signoff/pump.limits.toml), tt, ss and ff from 0 C to 75 C at
VIN = 0.40 V. The specification pairs slow transistors with low MIM
capacitance and fast transistors with high MIM capacitance. Its ranges
allow more than those seven points. VIN may fall to 0.30 V, the MIM
capacitors may sit at either end of their range whatever the transistors
do, and NMOS and PMOS may be skewed against each other. The crossings are
twelve such corners. You run nine of them outside CI, once per crossing on
the extracted netlists, with the shortest benches of each block, and this
page gives every figure against the limit that the specification or the
sizing's budget sets for its row. The other three, sf_0, fs_0 and fs_75,
bound the clock generator's figures. After the clock generator's mend
(Mends tried, below) they moved into signoff/pump.toml, where CI judges
every row at them.

The crossings
-------------

signoff/crossings.toml includes signoff/pump.toml and adds nine of the
twelve corners below. signoff/pump.toml defines sf_0, fs_0 and fs_75.
signoff/crossings.toml adds no row, so every figure is judged by the row
that signoff/pump.toml or signoff/pump.limits.toml gives it.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Transistors
     - Temperature
     - VIN
     - MIM capacitance
     - Purpose
   * - ss_0_0v30
     - ss
     - 0 C
     - 0.30 V
     - bcs, low
     - slow and cold at the low input, paired as the specification pairs ss
   * - ff_75_0v30
     - ff
     - 75 C
     - 0.30 V
     - wcs, high
     - fast and hot at the low input, paired as the specification pairs ff
   * - ss_0_capwcs, ss_75_capwcs
     - ss
     - 0 C, 75 C
     - 0.40 V
     - wcs, high
     - slow transistors with high MIM capacitance, the opposite of the
       specification's pairing
   * - ff_0_capbcs, ff_75_capbcs
     - ff
     - 0 C, 75 C
     - 0.40 V
     - bcs, low
     - fast transistors with low MIM capacitance, the opposite of the
       specification's pairing
   * - sf_0, sf_27, sf_75
     - slow NMOS, fast PMOS
     - 0 C, 27 C, 75 C
     - 0.40 V
     - typical
     - skewed transistors
   * - fs_0, fs_27, fs_75
     - fast NMOS, slow PMOS
     - 0 C, 27 C, 75 C
     - 0.40 V
     - typical
     - skewed transistors

Which MIM corner is which
~~~~~~~~~~~~~~~~~~~~~~~~~

The kit's cornerCAP.lib
(``$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib``) sets
cap_carea and cap_cpara to 0.9 times typical in section cap_bcs and to 1.1
times typical in cap_wcs. So bcs is the low MIM capacitance and wcs the
high one. The specification pairs ss with bcs and ff with wcs, slow
transistors with low capacitance and fast with high, as its header says.

Issue 19 words the crossing as "MIM capacitance at its high corner with fast
devices, and at its low corner with slow devices". With bcs low and wcs
high, those words describe the specification's own pairing (ff with wcs, ss
with bcs), which the seven corners already run. The crossing that the issue
means is the opposite pairing, and that is what runs here, ss with wcs and ff
with bcs. tests/test_crossings.py reads cornerCAP.lib and holds both facts.

The cap key moves the kit's cap_cmim and cap_rfcmim models only, so the
pumping capacitors and the bootstrap capacitors follow it. The wiring
capacitance of the extraction does not. signoff takes the diode models from
the process, dio_ss for ss, dio_ff for ff and dio_tt for sf and fs, as the
headers of the run decks show.

Benches
-------

Each crossing runs the shortest bench of each block. The crossings at
0.30 V also run the start-up bench, which is cheap there and which the
stretch row self_start_030 already runs at 0.30 V at the seven corners.

.. list-table::
   :header-rows: 1

   * - Bench
     - Block
     - Crossings
     - Rows judged
   * - steady
     - pump
     - all nine
     - noload_output, input_power_typical, input_power_fast_hot
   * - clock
     - clock generator with the pump's cells as load
     - all nine
     - clock_frequency, clock_swing, clock_duty, clock_duty_b,
       clock_parked, clock_park_rises, clock_park_time, clock_restart
   * - startup
     - pump
     - ss_0_0v30, ff_75_0v30
     - settling, self_start, self_start_030 (stretch)

``signoff sim`` with ``--corner`` judges every row of a bench at the corner
that you name, in place of the row's own corners. So input_power_typical
(5 uW, set by the specification at tt 27 C) and input_power_fast_hot
(15 uW, set at ff 75 C) are both judged at every crossing. The table keeps
them both and names each row's own corners in a column of its own. The
clock bench also prints pin_uw and cross_pct, which no row judges. The rows
crossing_clock_swing and crossing_clock_duty_b restate clock_swing and
clock_duty_b at sf_0, fs_0 and fs_75, so the generator judges each such
check once, by the row without corners of its own where there is one, and
else by the first. They
stay in the run logs and not in the table. The Monte Carlo row and the load
bench are not run.

Setting VIN
~~~~~~~~~~~

Each deck sets every source from ``{vdd}`` and reads the same value as
``supply_level`` in its control section. signoff writes ``.param vdd`` from
the run's corner after the deck's own default of 0.4, and the last
``.param`` wins. A row's ``at = {vdd = 0.30}`` replaces the corner's vdd
before the deck is written, so it gives the same deck. In the run of
2026-12-24 the start-up deck at ss_0_0v30 and the one that the row
self_start_030 (``at = {vdd = 0.30}``) wrote at ss_0_0v30 were the same to
the byte, and gave the same figures.

The crossings set VIN as the corner's vdd. ``signoff sim --corner`` keeps
each row's ``at``, so a row with ``at = {vdd = 0.30}`` would add a 0.30 V run
of its bench at every corner that you name, the 0.40 V crossings too. A
corner's vdd moves that corner alone.

Running
-------

You start every run with

.. code-block:: sh

   taskset -c 5-7 python3 -m irolatch.crossings --run --jobs 3

It runs, for each crossing and bench,

.. code-block:: sh

   signoff sim signoff/crossings.toml BENCH --corner NAME --samples 0 -j 1 --out build/crossings/BENCH/NAME

three at a time. It prints each row as its run ends and writes the console
to ``sim.log`` and the commit, command and exit code to ``crossing.json`` in
the run's folder. Then it judges every run as below, and writes the table
when you give ``--out``.
``--only ss_0_0v30,fs_27`` runs some crossings alone. ``--samples 0`` keeps
the 40-sample Monte Carlo row of the steady bench out. Never give
signoff/crossings.toml to ``signoff run``, since every row without corners
would then run at all nineteen corners.

You write the table with

.. code-block:: sh

   python3 -m irolatch.crossings --from build/crossings --out doc/crossings_table.rst

``--pending`` also prints a signoff/pending row for each miss. The generator
reads each run's ``spec/values.csv`` and the limits from signoff/crossings.toml
and the files that it includes. A limit is met when the figure lies on it
or inside it, as in signoff. Where a row has several figures at one
crossing, the one with the least margin counts. A row that printed no figure
is missed. A missing run, record or values file, a garbled or infinite
value, a line of another crossing, row or unit, and a line from the
schematic netlist stop the generator with an error and no table. It exits
with 0 when it wrote the table, whether rows missed or not.

Results
-------

The figures come from one run of the nine crossings on commit f827d07 on
2026-12-24, ``taskset -c 2-4 python3 -m irolatch.crossings --run --jobs
3``, whose signoff sim commands the table's first line names. The 20 runs
took 2 min 29 s on three cores, and the working tree's uncommitted changes
were documents only. The extracted
netlists are the capacitance-only ones of signoff/pump.toml, extracted by
each run from build/gds of that commit, with the clock generator's mend.
The start-up run at ss_0_0v30 counts in the table the time of the run at
``vdd = 0.3`` that signoff ran before it in the same command too, since the
table takes a run's seconds from its deck's time. The datasheet gives the
figures of the three skewed corners that CI runs (doc/datasheet.rst,
Specification), and the section Before the mend those of all twelve
crossings before the mend.

.. include:: crossings_table.rst

The pump's output held at every crossing at 0.40 V, 1.426 V at ff_75_capbcs
at worst against 1.20 V. The clock generator held every row at the four
crossings of the MIM capacitance and at sf_27, sf_75 and fs_27. Its lowest
swing is 96.02% at ff_75_capbcs, and its CLKB duty runs from 47.39% at
fs_27 to 53.53% at sf_27. At sf_0, fs_0 and fs_75 the CI rows hold it (doc/clock_study.rst,
Mend at the skewed corners).

At ss_0_0v30 the ring runs at 0.081 MHz, the fclk_mhz that the start-up run
printed. That is below the 0.242 MHz below which the steady and clock decks
give up, half the lowest clock of the clock_frequency row, so neither deck
printed a figure and every row of both misses. The start-up run reached
3 VIN at 409.8 us, so self_start is met, and settle_us printed as the deck's
bound of 330 us, which misses the 300 us of the settling row. At ff_75_0v30
the start-up run reached 3 VIN at 4.16 us and settled at 4.82 us to
1.086 V, the steady bench's output too.

Misses
~~~~~~

These figures miss their rows. Each comes from the run named above, on
commit f827d07, with ``signoff sim signoff/crossings.toml BENCH --corner
NAME --samples 0 -j 1 --out build/crossings/BENCH/NAME``.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Row
     - Figure
     - Limit
   * - ff_75_capbcs
     - input_power_typical
     - 5.244 uW
     - at most 5 uW, which the specification sets at tt 27 C only. The
       row input_power_fast_hot gives ff 75 C 15 uW, met
   * - ff_75_0v30
     - noload_output
     - 1.086 V
     - at least 1.20 V
   * - ff_75_0v30
     - clock_swing
     - 90.02%
     - at least 95%
   * - ff_75_0v30
     - clock_duty
     - 59.28%
     - 45% to 55%
   * - ss_0_0v30
     - settling
     - 330 us, the deck's bound
     - at most 300 us
   * - ss_0_0v30
     - noload_output, input_power_typical, input_power_fast_hot
     - none printed
     - at least 1.20 V, at most 5 uW, at most 15 uW
   * - ss_0_0v30
     - the eight clock rows
     - none printed
     - as in the table above

The specification's header sets every row at VIN = 0.40 V unless the row
narrows it, and the clock rows are budgets of the sizing at 0.40 V. The
misses at 0.30 V are misses of those limits all the same, and they stand.
At 0.30 V the ideal output of three stages, 4 VIN, is 1.20 V itself.

Each miss stands in signoff/pending as a row
``miss:crossing_CROSSING_ROW``, which names its case of
tests/outside_ci/test_crossing_runs.py. ``make outside-ci`` runs that
file, one case for every row at every crossing, 105 in all, and pytest
expects the listed cases to fail. Its run on f827d07 gave 89 passed and
16 listed misses in 7 min 48 s on one core. ``python3 -m irolatch.crossings
--from build/crossings --pending`` prints the rows in the list's form.

Before the mend
~~~~~~~~~~~~~~~

The first runs covered all twelve crossings before the clock generator's
mend, on commits a29e296 and 93a0a8b, whose pumps are the same, with the
same 138 figures and 21 misses. At fs the CLKB duty fell below 45% at all
three temperatures, and at fs_75 the swing below 95%. CLK's duty (48.6% to
51.2%) and swing (99.4% and more) held at fs, so the misses lay on the CLKB
path. The pump's output held at every crossing at 0.40 V.

.. list-table:: misses before the mend that the mend removed
   :header-rows: 1

   * - Crossing
     - Row
     - Before the mend
     - After the mend
   * - fs_0
     - clock_duty_b
     - 42.86%
     - 47.73%, judged in CI
   * - fs_27
     - clock_duty_b
     - 42.90%
     - 47.39%
   * - fs_75
     - clock_duty_b
     - 43.05%
     - 46.89%, judged in CI
   * - fs_75
     - clock_swing
     - 94.33%
     - 96.36%, judged in CI
   * - ff_75_0v30
     - clock_duty_b
     - 42.86%
     - 46.79%

The other misses stayed. The input power at ff_75_capbcs fell from 5.425 uW
to 5.244 uW, the swing at ff_75_0v30 rose from 83.90% to 90.02%, and its
CLK duty rose from 58.16% to 59.28%.

Mends tried
~~~~~~~~~~~

A sizing study looked for a change of the clock generator that holds the
CLKB duty at fs and the swing at fs_75. It changed widths in place in the
extracted clockgen of the clock deck, copied from these runs into a scratch
folder, and ran the deck with ngspice at the seven corners and at sf and fs,
103 runs on 2026-12-24. Nothing was redrawn or extracted again, so the
wiring and the junctions kept the present sizes. The unchanged fs_27 deck
printed the same 42.9033% as the crossing.

CLKB rises late at fs and falls slightly early, while phase B itself keeps
its duty (50.3% at fs_27, 51.0% at tt_27). Two slow pull-ups lie on CLKB's
rising edge in buffer B, the stacked PMOS pair of the INB inverter, whose
node rises in 53.7 ns at fs_27 against 32.4 ns at tt_27, and the final
PMOS. Chain A loses as much, but path A's lopsided inverter lowers A's duty
at fs by about the same, which props up CLK. The same slow edge misses the
swing at fs_75, where CLKB still sits 16.5 mV above VSS where the deck reads
its low level.

.. list-table:: sizings tried in place on the extracted clockgen, ranges over the seven corners and sf and fs
   :header-rows: 1

   * - Sizing
     - CLK duty
     - CLKB duty
     - Lowest swing
     - pin_uw at tt_27 and ff_75
     - Every clock row
   * - present
     - 48.62% to 53.13%
     - 42.86% to 51.31%
     - 94.33%
     - 1.874 uW, 5.330 uW
     - no, four misses at fs
   * - final PMOS of CLKB 4.0 to 6.0 um
     - 48.90% to 52.92%
     - 43.67% to 51.65%
     - 96.93%
     - 1.886 uW, 5.328 uW
     - no, CLKB duty at fs
   * - PMOS of path B's transmission gate 2.4 to 1.2 um
     - 48.43% to 52.95%
     - 44.91% to 53.62%
     - 94.49%
     - 1.764 uW, 5.151 uW
     - no, CLKB duty and swing at fs_75
   * - INB PMOS pair of chain B 2.4 to 3.6 um
     - 48.28% to 52.03%
     - 50.01% to 55.31%
     - 98.15%
     - 1.766 uW, 5.114 uW
     - no, CLKB duty at sf_0 and sf_27
   * - INB PMOS pair of chain B 2.4 to 3.0 um
     - 49.00% to 52.45%
     - 46.95% to 53.55%
     - 97.08%
     - 1.849 uW, 5.210 uW
     - yes
   * - INB PMOS pairs of both chains 2.4 to 3.0 um, path A's PMOS 2.0 to
       2.8 um
     - 50.74% to 53.45%
     - 46.87% to 53.78%
     - 96.70%
     - 1.774 uW, 5.092 uW
     - yes

Two sizings hold every clock row at the thirteen corners, and both lower
the clock generator's power. The first changes chain B alone, which the
generator cannot draw, since both chains take one INB width
(``CELL_INB_PMOS_W``). The second uses the generator's own parameters,
``gate_pmos_w`` 3.0 um and ``phase_second_pmos_w`` 2.8 um of
``CHOSEN_DRIVE``, with thinner margins, 53.45% CLK duty at ff_75 and 53.78%
CLKB duty at sf_0.

The project took the second, since the generator draws it as it stands.
Drawn and extracted, it held every row of signoff/pump.toml at the seven
corners and every clock row at the crossings at 0.40 V, with the margins of
the study within half a point (doc/clock_study.rst, Mend at the skewed
corners). The rows crossing_clock_swing and crossing_clock_duty_b of
signoff/pump.toml keep the mended cases in CI.

The other misses were not mended.

- The input power of 5.24 uW at ff_75_capbcs is judged against the 5 uW
  that the specification sets at tt 27 C. The lock's own ff 75 C corner
  draws more and is judged there by the 15 uW row only.
- At 0.30 V the output row asks for 4 VIN itself from three stages, which
  needs a fourth stage, and at ss 0 C the ring would have to run about six
  times faster, which needs another oscillator. The mended clock
  generator still misses the CLK duty and the swing at ff_75_0v30.

The review's figures
~~~~~~~~~~~~~~~~~~~~

A review run of the extracted clock generator had reported the CLKB duty at
42.5% at fs 27 C and 42.8% at fs 75 C, and the swing at 94.6% at fs 75 C,
with the pump's output rows held. The runs before the mend gave the same
misses with slightly different figures. The commit and decks of the review
run are not known here, so the difference is not explained.

.. list-table::
   :header-rows: 1

   * - Figure
     - Review
     - Run before the mend
   * - CLKB duty, fs 27 C
     - 42.5%
     - 42.90%
   * - CLKB duty, fs 75 C
     - 42.8%
     - 43.05%
   * - swing, fs 75 C
     - 94.6%
     - 94.33%
   * - CLKB duty, fs 0 C
     - not reported
     - 42.86%
   * - pump output, fs
     - held
     - 1.414 V to 1.416 V

To check the CLKB duty at fs_27 before the mend, the run's deck was run
again alone with ngspice in build/crossings/scratch/fs_27, with one
``wrdata`` line that saves CLK and CLKB. It printed the same 42.9033%. A count of the saved
waveform with numpy, over the ten CLKB periods that the deck counts, gave
42.9034%, and the CLK duty 49.6386% against the deck's 49.6385%.

What was not run
~~~~~~~~~~~~~~~~

The load bench, the Monte Carlo row, the regulation, cold-start and droop
benches and the planted faults did not run at the nine crossings. At sf_0,
fs_0 and fs_75, CI runs every row without corners of its own and the
planted faults' rows, but not the Monte Carlo or the regulation benches. The start-up
bench did not run at the 0.40 V crossings. The res and hbt corners stayed
typical. The extraction with resistance was not run.
