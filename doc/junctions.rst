Junction include
================

Each NMOS switch of the pump sits in an isolated p-well. An nBuLay layer lies
under it and an NWell ring closes it at the sides. Each PMOS switch sits in a
plain n-well. Magic extraction of SG13G2 drops the junctions of these wells,
so the extracted netlist has no capacitance or leakage from the p-well to the
nBuLay, from the NWell and nBuLay to the substrate, or from a plain n-well to
the substrate. ``irolatch/junctions.py`` measures these wells in a built GDS
and writes a SPICE include that puts the kit's junction models back. Your bench
loads the include next to the extracted netlist and reaches the wells by
hierarchical node names.

Regions and models
------------------

The generator flattens the cell and merges NWell (31/0) and nBuLay (32/0). It
finds two kinds of region.

.. list-table::
   :header-rows: 1

   * - Kind
     - Recognised as
     - Kit model and pins
     - Geometry written
   * - ``isolbox``
     - an NWell polygon over nBuLay with one hole that nBuLay covers whole. The
       hole is the isolated p-well, as the kit's LVS deck defines ``iso_pwell``.
     - ``isolbox isosub NWell bn``
     - ``l`` and ``w`` from the outer box, ``aw`` and ``pw`` of the p-well,
       ``ab`` and ``pb`` of the outline of the NWell hull and its nBuLay
   * - ``nwell``
     - an NWell polygon that no nBuLay touches
     - ``ddnwpsub NWell bn``, a stand-in (see below)
     - ``l`` and ``w`` from the box, ``ab`` and ``pb`` of the well, holes included

The isolbox holds two parts. ``dpwdnw`` is the p-well to nBuLay junction with
about 0.97 fF/um2 and 0.44 fF/um. ``ddnwpsub`` is the NWell and nBuLay to
substrate junction with about 0.07 fF/um2 and 0.47 fF/um. The kit puts the
p-well sidewall on ``pw`` less 3 um and adds a fixed 14.4 um corner to
``ddnwpsub``, so neither scales exactly with the drawn perimeter.

The kit has no plain n-well to substrate diode. Each plain n-well therefore
uses ``ddnwpsub`` at the well's own area and perimeter. It is the kit's only
model of an NWell junction to the p substrate, and its sidewall part is that
same NWell sidewall. Its area part was fitted on the deeper nBuLay bottom, so it
may understate the n-well bottom, and it keeps the fixed 14.4 um corner. Every
include that holds a plain n-well says so in its header.

Normal use
----------

Build the cell, write one claim for each region, and run the generator.

.. code-block:: sh

   KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r irolatch/build.py -rd out=build/gds
   python3 -m irolatch.junctions build/gds/tub.gds --cell tub \
       --claims tests/cases/junctions/tub.claims.json --out build/junctions/tub.spice

It prints each step and each junction, and it exits with 1 and a line
starting ``junctions: FAILED`` on any fault.

.. list-table:: Command line
   :header-rows: 1

   * - Argument
     - Meaning
   * - ``GDS``
     - the built GDS file
   * - ``--cell NAME``
     - the cell to measure, with everything placed in it
   * - ``--claims FILE``
     - the claims file
   * - ``--out FILE``
     - the include to write
   * - ``--prefix NAME``
     - instance name prefix, the cell name unless you give one

The claims file is a JSON list with one object for each region. You name a
region by a point inside it, in um in the cell's coordinates. For a tub any
point inside the outer NWell edge will do.

.. code-block:: json

   [
     {"kind": "isolbox", "point": [4.295, 5.395],
      "nodes": {"isosub": "bulk", "NWell": "iso", "bn": "0"}},
     {"kind": "nwell", "point": [12.0, 3.0],
      "nodes": {"NWell": "xpair.nw1", "bn": "0"}}
   ]

.. list-table:: Claim fields
   :header-rows: 1

   * - Field
     - Content
   * - ``kind``
     - ``isolbox`` or ``nwell``
   * - ``point``
     - x and y in um, inside the region
   * - ``nodes``
     - bench node of each model pin, ``isosub``, ``NWell`` and ``bn`` for a tub,
       ``NWell`` and ``bn`` for a plain n-well

The include starts with a title that names the GDS, the cell and the
generator. Each region then has a comment with its box and geometry and one
instance line.

.. code-block:: spice

   Xtub_isolbox1 bulk iso 0 isolbox l=6.93u w=9.13u aw=29.3709p pw=22.12u ab=63.2709p pb=32.12u

Sizes are in metres, so ``u`` marks um and ``p`` marks um2. Load the kit's
diode models before the include.

.. code-block:: spice

   .lib cornerDIO.lib dio_tt
   .include tub.spice

Run ngspice in a folder that holds a copy of the kit's
``$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit``, which finds the model
files through ``$PDK_ROOT/$PDK``. Set ``PDK=ihp-sg13g2`` for that run, since
this machine's default ``PDK`` names another kit.

Library includes
----------------

``make junctions`` writes ``build/junctions/CELL.spice`` for every library
cell. Each cell gives its own claims, so you need no claims file. The include
assumes that your bench instantiates the cell as ``xdut`` and puts each port on
a net named as the port in lower case, such as ``vout`` and ``vss``.

.. list-table::
   :header-rows: 1

   * - Cell
     - Junctions
   * - tub and its size list
     - one isolbox from the p-well B to the ring ISO and the substrate VSS
   * - cts_pair and its size list
     - two isolboxes on the inner nets bn1 and bn2, the ring VOUT and VSS,
       and two plain n-wells on wp1 and wp2 to VSS
   * - stacked_inverter_tied
     - one plain n-well on VIN to VSS
   * - stacked_inverter_dynamic
     - one isolbox from the p-well A to the ring VIN and VSS, and one plain
       n-well on A to VSS
   * - stacked_inverter_static
     - one isolbox from the p-well BN to the ring VIN and VSS, and one plain
       n-well on BP to VSS
   * - bootstrap
     - one isolbox from the inner p-well t2 to the ring VIN and VSS, and two
       plain n-wells, on the inner net t1 and on VIN, to VSS
   * - cap_array
     - none, since the array has no well. Its include holds only the title

The size lists of stacked_inverter, bootstrap and cap_array carry the same
junctions as the cell at the pump's sizes.

``tests/test_junction_attach.py`` extracts cts_pair with ``signoff extract``,
loads the include beside it in ngspice and checks with ``unattached`` that every
junction node is a node of the extracted netlist.

Node names
----------

ngspice 45 flattens a subcircuit node ``n1`` of instance ``xdut`` to
``xdut.n1``, and a top-level element may use that name. Case does not matter,
since ngspice lowers every name. A path two levels down such as
``xdut.x1.m1`` works too. ``tests/cases/junctions/hierarchy.cir`` shows all
three.

A port of the instance is different. ngspice replaces a port by the outer net,
so ``xdut.a`` for a port ``a`` becomes a new floating node, and ngspice gives
no warning. A misspelt name does the same. Write the outer net for a port.

Two functions help with this.

.. list-table::
   :header-rows: 1

   * - Function
     - Use
   * - ``bind(claims, instance, ports)``
     - turns claims written on the cell's own nets into bench names. A net in
       ``ports`` takes its outer net, ``0`` stays ground, and any other net
       becomes ``instance.net``.
   * - ``unattached(listing, nodes, own)``
     - reads the output of ``listing expand`` and returns the nodes that no
       element touches except those named in ``own``. Pass the junction
       instance names as ``own`` and fail the bench on any node returned.

Python use
----------

A layout generator such as ``cts_pair`` can give its claims as
``(kind, (x, y), nodes)`` tuples.

.. list-table::
   :header-rows: 1

   * - Call
     - Returns
   * - ``generate(gds, cell, claims, prefix=None, report=None, bare=False)``
     - the include text and its ``Junction`` objects
   * - ``read(gds, cell)`` then ``measure(layout, cell)``
     - the ``Region`` objects, with ``area``, ``perimeter``, ``inner_area``,
       ``inner_perimeter`` in um2 and um and ``size`` in um
   * - ``assign(regions, claims, prefix)``
     - the ``Junction`` objects in claim order
   * - ``load_claims(path)``
     - the claims of a claims file

Results
-------

``test_hand_calculation`` in ``tests/test_junctions.py`` draws a tub of the real
tub's size, 6.93 by 9.13 um with a 4.43 by 6.63 um p-well, and an L-shaped plain
n-well of 300 um2 and 80 um. It writes their include, attaches it by
hierarchical names to ``tests/cases/junctions/junction_ac.cir``, and runs an
ngspice 45 AC analysis at 1 MHz. The table gives the capacitance in fF from that
run and from the model equations.

.. list-table::
   :header-rows: 1

   * - Junction
     - Reverse bias
     - Hand
     - ngspice
   * - p-well to nBuLay
     - 0 V
     - 36.744
     - 36.744
   * - p-well to nBuLay
     - 1 V
     - 27.389
     - 27.389
   * - tub to substrate
     - 0 V
     - 25.189
     - 25.189
   * - tub to substrate
     - 1 V
     - 18.216
     - 18.216
   * - n-well to substrate
     - 0 V
     - 64.357
     - 64.357
   * - n-well to substrate
     - 1 V
     - 45.195
     - 45.195

The test allows 5 %, so an area, perimeter, unit or polarity error of a
factor of two fails it.

Faults
------

The generator writes nothing and names each fault when any of these holds.

.. list-table::
   :header-rows: 1

   * - Fault
     - Why
   * - a region that no claim names
     - every tub and n-well must reach the bench
   * - a claim whose point hits no region, or two claims on one region
     - the claims and the layout disagree
   * - a claim of the wrong kind
     - the nodes would go to the wrong model pins
   * - a missing, empty or unreadable GDS, or no such cell
     - nothing can be measured
   * - a cell with no NWell and no nBuLay, unless ``bare=True``
     - an include would be empty, which usually means a wrong file or layer.
       ``make junctions`` passes ``bare=True`` for a cell that claims no
       region, such as cap_array
   * - an NWell over nBuLay that is no single closed tub
     - the generator supports one p-well per tub
   * - nBuLay under no NWell, or joining two NWell polygons
     - the buried layer belongs to no one tub
   * - any PWell.block (46/21) shape
     - the isolbox ``xd`` parameter is not measured, so the generator leaves it 0
