Own checks
==========

Signoff runs the kit's DRC, Magic and Netgen LVS and extraction on every
library cell. Five checks of the project's own run beside it in ``make test``,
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
   * - Kit LVS, ``make kit-lvs``
     - every cell matches its netlist in the kit's KLayout LVS deck, in its
       strict port mode
     - signoff's LVS is Magic and Netgen only
   * - Terminal voltage, ``make terminal-voltage`` and
       ``make terminal-voltage-extracted``
     - no MOS device of the clock path or the pump sees more than 1.32 V
       across two terminals at ff 0 C, on the schematic and on the extracted
       clock generator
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
pump with their junctions, swaps its control block for a 60-period run that
saves every MOS node, and judges the whole periods the same way. A missing
deck fails it.

.. list-table:: ``make terminal-voltage-extracted``, ff 0 C
   :header-rows: 1

   * - Clock
     - Worst device
     - Terminals
     - Voltage
   * - 10.69 MHz, 52 periods
     - a final PMOS, VIN to its boosted gate node GP_A
     - source and drain
     - 0.679 V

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
