Pump attempts
=============

This page records the attempts to improve the pump beyond its rows, each
with what was changed, what was run and what it found. Read it before you
change the clock sizes for power.

Switched capacitance of the clock path
--------------------------------------

Under burst regulation every pumped period costs the switching energy of
the pump with its clock path, so that energy caps the efficiency (fourth
review, F4). The plan's budget is 1.2 pF a period (design review, B4). The
steady bench of the extracted pump switches 2.108 pF at tt 27 C and
2.307 pF at ff 75 C, its pin_uw over VIN squared times fclk_mhz. The
clock bench, which counts the clock generator's supply alone, gives
2.008 pF and 2.201 pF. doc/clock_study.rst (Power split) puts about
0.65 pF of it in the pump's own extracted cells.

The attempt tried three candidates. Each changed one group of sizes in
``CHOSEN_DRIVE`` of irolatch/clock_study.py from the committed sizes of
39dd6f2, then ran ``make sizes``, ``make`` and ``signoff sim
signoff/pump.toml clock`` at the seven corners on the extracted clock
generator. A candidate that lost a clock row stopped there. The one that
held every clock row went on to the steady bench at tt 27 C and ff 75 C,
the load bench at ss 0 C, and signoff's DRC and LVS groups.

.. list-table::
   :header-rows: 1

   * - Candidate
     - Sizes changed
     - Clock rows, seven corners
     - Switched, tt 27 C and ff 75 C
     - Output at 100 nA, ss 0 C
   * - baseline
     - none
     - all met, swing 96.8% at ff 75 C
     - 2.108 pF, 2.307 pF
     - 1.299 V
   * - 1
     - FINAL_CAP 6.0 to 5.0 um
     - swing lost, 94.3% at tt 75 C and 92.5% at ff 75 C
     - not run
     - not run
   * - 2
     - FINAL_PMOS_W 4.0 to 3.0 um
     - swing lost, 94.7% at ff 75 C
     - not run
     - not run
   * - 3
     - BOOT_CAP 4.0 to 3.5 um
     - all met, swing 96.6% at ff 75 C
     - 2.087 pF, 2.284 pF
     - 1.313 V

Both last-stage levers raised the clock generator's own power at ff 75 C
(5.411 uW and 5.467 uW against 5.384 uW) before they lost the swing. The
weaker boost of the final gates raised the clocks' low level and slowed
their edges, and the extra charge outweighed the smaller capacitors. The
swing at ff 75 C keeps 1.8 points of margin at the baseline sizes, so the
last stage has no room.

Candidate 3 held every clock row at the seven corners, the no-load output
(1.432 V at worst), the Monte Carlo rows (lowest 1.390 V of 80 samples at
tt 27 C and ff 75 C), both input power rows (1.969 uW and 5.585 uW) and the
load row, and passed ``signoff run signoff/pump.toml --only lvs`` and
``--only drc``. The project takes it. irolatch/sizes.py holds BOOT_CAP_W and
BOOT_CAP_L of 3.5 um, and the .ci/run of the commit that took it judges
every row on the new sizes.

It saves 22 fF, 1% of the total. The clock sizes cannot bring the block
near 1.2 pF. What is left lies in the pump's share of the clock charge and
the wiring of the pump's extracted cells, such as the cap array's bottom
plates. Those are the next levers, and none is tried yet.

The runs named here ran in clones of 39dd6f2 on 2026-12-24. Not run for any candidate were the start-up and regulation
benches, the planted faults, and a further step of BOOT_CAP to 3.0 um or a
combination of levers. Candidates 1 and 2 ran no DRC or LVS. Their benches
used the extraction of the built layout, which carried the changed sizes.

Mend at the skewed corners
--------------------------

The mend of the clock generator for the corner crossings (doc/clock_study.rst,
Mend at the skewed corners) was made for the CLKB duty, not for power. It
widened the INB inverters' PMOS from 2.4 um to 3.0 um and PA2 from 2.0 um to
2.8 um, and the clock bench then drew less, 1.776 uW against 1.874 uW at
tt 27 C and 5.097 uW against 5.330 uW at ff 75 C, 2.08 pF against 2.18 pF
at 15.29 MHz. The runs were ``signoff sim signoff/crossings.toml clock``
on a scratch copy of ae29e53 with the change and without it, on
2026-12-24. The block stays far above the 1.2 pF budget, and the row
``miss:switched_budget`` stands.
