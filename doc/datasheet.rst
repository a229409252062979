Pump datasheet
==============

The pump is a self-starting three-stage latched charge pump for IHP SG13G2.
It lifts a photovoltaic cell of 0.40 V to a rail of about 1.45 V with no
load (Specification below), and one of 0.30 V to about 1.09 V at ff 75 C
(doc/crossings.rst), with no inductor and no external start. Its own ring
oscillator and bootstrap driver make the cross clocks CLK and CLKB from VIN,
and three latched stages of charge-transfer switches pump six 1.5 pF MIM
capacitors. A STOP input parks the ring with CLK low and CLKB high, so that
a burst controller can hold VOUT in a band, and CLKOUT gives that controller
the ring's clock. The block is 176.445 um by 83.8 um (14,786 um2).

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Level
     - Description
   * - VIN
     - supply in
     - 0.30 V to 0.40 V
     - Harvester input. Supplies the clock generator and stage 1
   * - VOUT
     - supply out
     - up to about 4 VIN
     - Pumped output. The benches load it with 1 pF, and the regulation
       bench adds a 13 pF reservoir
   * - STOP
     - input
     - VIN domain
     - Low or unpowered runs the ring. High parks CLK low and CLKB high.
       Tie it to VSS for a free-running pump
   * - CLKOUT
     - output
     - VIN domain
     - Buffered ring clock. It stays high while the ring is parked
   * - VSS
     - ground
     - 0 V
     - Ground and substrate

Pin-out
-------

Every pin is a wire on its labelled metal inside the block
(views/pump.lef). VIN, VSS, STOP and CLKOUT lie on Metal3, VOUT on a
Metal4 spine that reaches the top edge. Reach the Metal3 pins from Metal4,
where the obstruction leaves them free over most of their length. The
picture is drawn from the LEF.

.. image:: pictures/datasheet_pins.png

Views
-----

.. list-table::
   :header-rows: 1

   * - View
     - File
     - Made and checked by
   * - Layout
     - build/gds/pump.gds
     - ``make gds``, signoff's drc, lvs and pex
   * - Schematic
     - cells/pump.spice
     - ``make cells``, signoff's lvs and rebuilt
   * - Symbol
     - views/pump.sym
     - placed in views/regulation_tb.sch, whose netlist
       tests/test_views_schematic.py exports with xschem and compares
   * - LEF
     - views/pump.lef
     - ``make lef``, signoff's lef and rebuilt
   * - Verilog-A model
     - views/pump.va with views/pump_tt27.spice
     - ``make veriloga``, compared with the extracted pump after signoff
   * - Datasheet
     - doc/datasheet.rst
     - ``make datasheet``

Specification
-------------

Each column gives the worst figure of a row at one corner of the extracted
pump, and the Monte Carlo column the worst of its samples. The corners are
the lock's seven of process and temperature at VIN = 0.40 V with a 1 pF
load, and the three skewed corners fs_0, fs_75 and sf_0 that
signoff/pump.toml adds (doc/crossings.rst).

.. include:: datasheet_specification.rst

The output at each corner, and the Monte Carlo samples of the no-load
output against the specification's limit:

.. image:: pictures/datasheet_corners.png

.. image:: pictures/datasheet_monte_carlo.png

Regulation, clocks and the project's own rows
---------------------------------------------

These rows are the project's own (signoff/pump.toml). The regulation rows
run the pump with the burst controller, the reservoir and the loads, as
views/regulation_tb.sch draws them (doc/regulation.rst).

.. include:: datasheet_rows.rst

Start-up from a cold VIN step, with the controller unpowered until VIN
rises:

.. image:: pictures/datasheet_cold_start.png

Output against load
-------------------

The free-running output of the load bench at each load current. At ss 0 C
the output holds 100 nA and falls away above about 175 nA (Load limit at
ss 0 C, below).

.. include:: datasheet_load.rst

.. image:: pictures/datasheet_load.png

Behavioural model
-----------------

views/pump.va models the pump as a Thevenin source after eq. (1) of "A
Self-Start-Up Sub-Threshold DC/DC Boost Converter Using Bootstrap Driver for
Self-Powered Sensor Nodes", Section 2.1, with a clock that rises
exponentially with VIN, three lags for the start-up, the input current of
the switched capacitance and the STOP port. Its parameters were fitted at
tt 27 C to the extracted pump (views/pump_tt27.spice names the run). After
every signoff run, ``make test`` compares the model with the extracted pump
and fails when a judged figure differs by more than 10%.

.. include:: datasheet_model.rst

Use it for system simulation at tt 27 C with the 1 pF load at which it was
fitted, with STOP low. With the regulation loop's 13 pF reservoir its cold
start fails the 10% against the extracted pump (seen on 9ec8391 with a bench
that is not committed). It answers STOP at once, without the ring's park and
restart latency, so it does not model the loop's bursts or cold start. It
holds no corner, no mismatch and no ripple, and below 0.30 V its clock and
start-up are assumed, since no bench ran the extracted ring there.

Layout
------

.. image:: pictures/pump.png

Special cases
-------------

Load limit at ss 0 C
   In the load sweep of Output against load, the output at ss 0 C held
   1.359 V at 100 nA, 1.264 V at 150 nA and 1.165 V at 175 nA. At 200 nA
   it fell below 1 V and went on falling, and the load bench stops such a
   run there, so the table's 0.8557 V at 200 nA is where that run stopped
   and not a settled output. An earlier run of the same command at ss 0 C
   from 300 nA to 1 uA, before the clock generator's mend, whose folder is
   not kept, ended on a time step too small at CLKB. The specification
   asks for 100 nA.

Parked clocks
   STOP high parks CLK low and CLKB high at every corner (the
   parked_clocks rows). A pump parked with both clocks low would droop far
   faster (doc/regulation.rst, Parked droop).

Renewing the datasheet
----------------------

``make datasheet`` regenerates every table and plot above from a signoff
run. Set DATASHEET_RUNS to the spec folder of the run and DATASHEET_RUN to
its name, and LOAD_SWEEPS to the spec folders of the load sweeps. Each
generated file says which run made it. The figures above came from these
runs on f827d07, held to six cores of this machine. The benches took
6 min 9 s and the two sweeps 1 min 26 s. The model's parameters came from
``python3 -m irolatch.veriloga fit`` on the run that views/pump_tt27.spice
names, on the same commit.

.. code-block:: sh

   signoff sim signoff/pump_benches.toml steady startup load clock regulation cold_start droop \
       --out build/datasheet/benches
   signoff sim signoff/pump.toml load --corner tt_27,ff_75 --samples 0 \
       --at iload=0,50e-9,100e-9,200e-9,300e-9,500e-9,1e-6 --out build/datasheet/load_sweep_typical
   signoff sim signoff/pump.toml load --corner ss_0 --samples 0 \
       --at iload=0,25e-9,50e-9,75e-9,100e-9,125e-9,150e-9,175e-9,200e-9 --out build/datasheet/load_sweep_slow
   make datasheet DATASHEET_RUN="..." LOAD_RUN="..."

The load sweep at ss 0 C ends with exit status 1, since its 200 nA run
misses the 100 nA row's 1.00 V. Its values are still written.
