Own layout checks
=================

Signoff runs the kit's DRC, Magic and Netgen LVS and extraction on every
library cell. Three checks of the project's own run beside it in ``make test``,
because signoff cannot see what they look at. Each prints its progress and
ends with a line ``PASS`` or ``FAIL: reason``, and each fails on a missing,
empty or unreadable GDS.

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
   * - Kit LVS, ``make kit-lvs``
     - every cell matches its netlist in the kit's KLayout LVS deck, in its
       strict port mode
     - signoff's LVS is Magic and Netgen only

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

Kit LVS
-------

.. code-block:: sh

   python3 -m irolatch.kit_lvs tub cts_pair

The kit's deck reads kit MOS devices as M elements, so the run writes a CDL
copy of the committed netlists with each ``X... sg13_lv_nmos`` line turned
into ``M... sg13_lv_nmos`` and leaves every call of an own subcircuit as it
is. The deck exits 0 even when the netlists differ, so the run reads the
``Outcome`` line of its summary and passes only on
``Comparison mode: PASS (netlists match).``

The tub is drawn without the isolbox marker and text. The deck still puts the
NMOS bulk on the tub's p-well net, and both cells match in strict port mode.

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
