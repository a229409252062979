Own checks
==========

Signoff runs the kit's DRC, Magic and Netgen LVS and extraction on every
library cell. Six checks of the project's own run beside it in ``make test``,
because signoff cannot see what they look at. Each prints its progress and
ends with a line ``PASS`` or ``FAIL: reason``. Each layout check fails on a
missing, empty or unreadable GDS.

.. list-table::
   :header-rows: 1
   :widths: 18 40 42

   * - Check
     - What it finds
     - Why signoff cannot
   * - Guard ring, ``make guard-ring``
     - every nBuLay region inside a closed p+ ring on the VSS net, no
       farther than 2.0 um from the nBuLay edge to the ring's inner edge
     - a guard ring carries no device, so extraction and LVS are blind to it
   * - Tub tie, ``make tub-tie``
     - the n+ tap of every NWell ring over nBuLay reaches a label of the
       expected net, ISO in the tub and VOUT in cts_pair
     - the ring and nBuLay carry no device, so LVS matches a floating ring
       as well as a tied one
   * - Centroid, ``make centroid``
     - the area-weighted centroid of every capacitor's MIM units in every
       cap_array cell lies within 0.005 um of the centre of the array
     - LVS matches a capacitor whose units sit anywhere, so it passes an
       array that has lost its common centroid
   * - Antenna, ``make antenna``
     - no marker of the kit's antenna rules Ant.a to Ant.i on the pump, in
       the kit's KLayout antenna deck
     - signoff's DRC run leaves the antenna rules out
   * - Kit LVS, ``make kit-lvs``
     - every cell matches its netlist in the kit's KLayout LVS deck, in its
       strict port mode
     - signoff's LVS is Magic and Netgen only
   * - Terminal voltage, ``make terminal-voltage`` and
       ``make terminal-voltage-extracted``
     - no MOS device of the clock path or the pump sees more than 1.32 V
       across two terminals at ff 0 C, on the schematic, on the extracted
       clock generator and on the extracted pump
     - signoff does not judge voltages across devices

Guard ring
----------

Run it on one or more layouts.

.. code-block:: sh

   python3 -m irolatch.checks.guard_ring build/gds/tub.gds --expect-tubs 1

A p+ ring is Activ inside pSD, outside NWell and not under GatPoly. It is
closed when one merged p+ polygon has a hole that holds the whole nBuLay
region and its NWell ring. A break of one 5 nm grid step opens it. It is on
VSS when it reaches a VSS label of the checked cell through Cont, Metal1 to
Metal5 and their vias. Labels inside subcells do not count, since they name
the subcell's ports. The distance is the smallest equal growth of the nBuLay
region that covers the ring's hole. The tub as drawn measures 0.700 um in the
tub and in cts_pair (run of ``make guard-ring`` on this commit).

The limit of 2.0 um is the project's choice. A ring far from the tub collects
little of the current that a forward-biased tub junction injects.

Tub tie
-------

.. code-block:: sh

   python3 -m irolatch.checks.tub_tie build/gds/cts_pair.gds --net VOUT --expect-tubs 2

It takes each NWell polygon that touches nBuLay as a ring, the n+ Activ in
it as its tap, and extracts nets from the tap up to Metal5 with the cell's own
labels. Every tap of every ring must reach a label named by ``--net``.

Centroid
--------

.. code-block:: sh

   python3 -m irolatch.checks.centroid build/gds/cap_array.gds --expect-capacitors 6

Every MIM polygon of the cell, flattened and merged, is one capacitor unit. A
unit belongs to the capacitor whose port label its top plate reaches. The top
plate connects through Vmim or TopVia1 over the MIM to TopMetal1, and from
there through TopVia1 off the MIM to Metal5 and down through Via4 to Metal1.
A label counts when it is a text on the text or pin layer of one of those
metals, sits on that metal, and lies in the checked cell itself. A label that
reaches only the Metal5 under a unit names a bottom plate and is listed
without being judged.

The centroid of a capacitor is the area-weighted mean of the centroids of its
units, and the centre is the centre of the bounding box of all units. The
units are drawn on the 5 nm grid, so the ideal offset is zero, and the default
tolerance is one grid step. The check prints one line per capacitor and names
the worst one in its last line. It fails on a unit that reaches no label or
two, on a label that reaches no unit, and on a capacitor count other than
``--expect-capacitors``. Every cap_array library cell measured 0.00000 um in
the ``make centroid`` step of the .ci/run of commit 550ea2e on a clean clone.

Antenna
-------

Run it on the pump, or on any layout with its top cell.

.. code-block:: sh

   make antenna
   python3 -m irolatch.checks.antenna build/gds/pump.gds --topcell pump

The check runs the kit's ``run_drc.py`` with ``--antenna_only``, which runs
``rule_decks/antenna.drc`` and nothing else, so you need no ``--no_density``.
It passes ``--density_thr=2``, because the antenna deck takes its thread count
from that option and would otherwise use every core. The deck runs with a
private TMPDIR and writes its report and logs to ``build/antenna/pump/``, and
the check saves the deck's output there as ``run_drc.out``. Change the folder
with ``--out`` and the time limit of 1200 s with ``--timeout``.

The deck writes one report category per rule, 31 in all, and the check counts
the markers of each. The values are those of the kit's
``sg13g2_tech_mod.json``, which the runner reads.

.. list-table::
   :header-rows: 1

   * - Rule
     - Ratio to the connected gate area
     - Limit
   * - Ant.a
     - GatPoly on field oxide
     - 200
   * - Ant.c
     - Cont
     - 20
   * - Ant.b, one per metal from Metal1 to TopMetal2
     - metal area up to that metal, no diode on the net
     - 200
   * - Ant.e, the same seven
     - the same, with a diode
     - 20000
   * - Ant.d, one per via from Via1 to TopVia2
     - via area up to that via, no diode on the net
     - 20
   * - Ant.f, the same six
     - the same, with a diode
     - 500
   * - Ant.g, Ant.h, Ant.i
     - diode of less than 0.16 um2, dantenna in NWell, dpantenna outside NWell
     - any

The deck flags a ratio equal to the limit as well as one above it. A net has a
diode when it reaches more than 0.16 um2 of contacted source or drain Activ,
so Ant.b and Ant.d judge only gates whose driver lies outside the checked
cell. A gate of the pump whose only driver sits in another block is thus
judged without that driver's diode, which is the stricter case.

The check passes only when the report holds every one of the 31 categories
and no marker. It fails on a marker, on a missing or empty GDS, a missing
cell, a missing deck, a deck that writes no report, a report that does not
parse, a report of another cell, a report without the antenna categories, and
a deck that exits non-zero without a marker. At the time limit it kills the
deck and the klayout process the deck started, and fails.

.. list-table:: ``make antenna`` on the working tree of commit d99e3b9
   :header-rows: 1

   * - Cell
     - Markers
     - Deck time
     - Whole check
   * - pump
     - none, 31 of 31 rules clean
     - 3.5 s
     - 3.9 s

tests/test_antenna.py runs the deck on one 0.5 um by 0.5 um gate whose poly
reaches a 0.5 um wide Metal1 wire without a diode. A wire of 99.995 um, ratio
199.99, passes. Wires of 100.000 um and 100.005 um fail with one marker on
each of Ant.b_Metal1 to Ant.b_TopMetal2, since the metal ratio carries up
through the empty metals above.

Kit LVS
-------

.. code-block:: sh

   python3 -m irolatch.kit_lvs tub cts_pair --jobs 2

The kit's deck reads kit MOS devices as M elements and MIM capacitors as C
elements, so the run writes a CDL copy of the committed netlists with each
``X... sg13_lv_nmos`` line turned into ``M... sg13_lv_nmos``, each
``X... cap_cmim`` line into ``C... cap_cmim``, and every call of an own
subcircuit left as it is. It compares two cells at a time. The deck exits 0 even when the netlists differ, so the run reads the
``Outcome`` line of its summary and passes only on
``Comparison mode: PASS (netlists match).``

The tub is drawn without the isolbox marker and text. The deck still puts the
NMOS bulk on the tub's p-well net, and both cells match in strict port mode.

Terminal voltage
----------------

Signoff does not judge the voltage across a device, so the project's own
bench does. It runs the clock path of doc/clock_study.rst into the pump at
ff 0 C with VIN at 0.40 V, STOP at VSS and no load, once from the operating
point with VIN on and once from the pump's two-thirds start, for 150 periods
of the ring each, and judges every MOS device of the clock path and the pump.

.. code-block:: sh

   make terminal-voltage
   python3 -m irolatch.checks.terminal_voltage NETLIST TABLE --start T0 --stop T1 --limit 1.32

The bench flattens the deck's netlist, reads the ngspice wrdata table of
every node, and takes for each device the largest difference between any two
of its four terminals over the whole clock periods of the run. The limit is
1.32 V, the 1.2 V nominal supply of the sg13_lv devices plus 10%. A missing
node, a missing or garbled table, an unread netlist line or an empty window
fails the run.

.. list-table:: ``make terminal-voltage``, ff 0 C
   :header-rows: 1

   * - Case
     - Ring
     - VOUT
     - Worst device
     - Terminals
     - Voltage
   * - start-up
     - 12.01 MHz
     - 1.512 V
     - PB3 of the phase-A last-stage bootstrap cell
     - source and drain
     - 0.713 V
   * - steady
     - 11.97 MHz
     - 1.512 V
     - the same
     - source and drain
     - 0.713 V

The worst figures sit in the last-stage bootstrap cells and the final pairs,
whose gates the cells lift to about 1.7 VIN and drop to about -0.7 VIN. The
pump's worst is 0.48 V. The check's peak agrees with a hand figure of 2 VIN
at a bootstrap cell with 20 um capacitors at tt 27 C, 0.787 V against
0.800 V (tests/test_terminal_voltage.py).

``make terminal-voltage-extracted`` runs after signoff. It takes signoff's
clock bench deck at ff 0 C, which holds the extracted clock generator and
the pump's cells with their junctions, and then signoff's steady deck of the
extracted pump at ff 0 C. It swaps each deck's control block for a 60-period
run that saves every MOS node, and judges the whole periods the same way. A
missing deck fails it.

.. list-table:: ``make terminal-voltage-extracted``, ff 0 C
   :header-rows: 1

   * - Clock
     - Worst device
     - Terminals
     - Voltage
   * - 10.69 MHz, 52 periods of CLK, the clock bench
     - a final PMOS, VIN to its boosted gate node GP_A
     - source and drain
     - 0.679 V
   * - 10.69 MHz, 52 periods of CLKOUT, the pump's steady bench
     - device x30 of the extracted pump, a final PMOS, VIN to its boosted
       gate node GP_A
     - drain and gate
     - 0.675 V

The pump's row comes from the steady deck of the signoff run that
doc/benches.rst names in its Results.

Planted faults
--------------

.. list-table::
   :header-rows: 1

   * - Fault
     - Patch
     - Caught by
   * - guard_ring_deleted
     - tests/faults/guard_ring_deleted.patch deletes the guard ring in the tub generator
     - the guard-ring check
   * - tub_ring_floating
     - tests/faults/tub_ring_floating.patch drops the Via1 from the ring tap to the ISO pad
     - the tub tie check. Signoff's LVS still passes on this copy.
   * - cap_array_off_centre
     - tests/faults/cap_array_off_centre.patch draws the lower half of the MIM
       array in the same column order as the upper half
     - the centroid check. The netlist does not depend on the placement, so
       LVS still passes on this copy.
   * - clk_short
     - tests/faults/clk_short.patch draws one Metal4 bar across the CLK and
       CLKB risers in the pump's layout generator
     - signoff's LVS on pump. In ``signoff run signoff/pump.toml --only faults``
       the layout of the copy has 81 nets against 82 in the schematic, and
       clk and clkb are left unmatched.
   * - cts_tenth_output
     - tests/faults/cts_tenth.patch cuts the switch widths of the sizes file
       to a tenth (NMOS 0.15 um, PMOS 1.5 um) and keeps the auxiliary
       devices. It lowers the switch core's finger limit to the kit's
       0.15 um in the copy and draws the narrow PCell's wider contact ends,
       so that the copy passes the kit's LVS on tub, cts_pair and pump
     - the load row, 0.610 V at ss_0 against 1.00 V
   * - cts_tenth_settling
     - the same patch
     - not caught. The slowest corner, ss_0, settles in 159.6 us against
       300 us. It stays in signoff/pending (design review, B3 and L4)
   * - aux_bulk_ground
     - tests/faults/aux_bulk_ground.patch ties the tie terminal of every
       NMOS and PMOS auxiliary device in cts_pair to VSS, in the layout
       generator and the netlist writer together
     - not caught. The pump starts at all seven corners, final value
       1.443 V at ss_0 to 1.497 V at ff_0. It stays in signoff/pending
   * - aux_bulk_ground_output
     - the same patch, the project's own entry
     - the load row, 0.847 V at ss_0
   * - controller_clock_restart
     - tests/faults/controller_clock_restart.patch takes the asynchronous
       clear off the burst controller's flip-flops and drives STOP from the
       second one alone, so STOP falls only at a rising CLKOUT edge
     - the controller's Icarus bench, ``make controller-bench``, which
       stops at power-up with STOP high while ABOVE is low

The figures come from the .ci/run on a clean clone of 9175870 on two
cores. Each fault's copy runs ``make gds cells junctions``, so the
bench junctions follow the faulted layout.

tests/faults/aux_bulk_ground_nmos.patch ties only the NMOS auxiliary devices
to VSS. It is the NMOS-only case of design review finding L3 and has no
fault entry, since it runs outside CI. ``make outside-ci`` runs its test,
tests/outside_ci/test_aux_bulk_nmos.py, on the schematic pump at ss_0 and
tt_27. The pump starts at both corners, so the case is a listed miss.
tests/faults/controller_no_restart.patch, a controller that never restarts
after its first park, has no entry either. tests/test_regulation.py builds
it into its own library and runs the regulation deck with it, which prints
no trough at 0 and 100 nA (fourth review, F1). tests/test_fault_patches.py
checks that such a patch without an entry still applies to the tree.
