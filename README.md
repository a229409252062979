# Irolatch

Irolatch is a Python library of IHP SG13G2 layout primitives. Its first block is a self-starting three-stage latched charge pump that lifts a 0.40 V photovoltaic cell to a rail near 1.2 V, with no inductor and no external kick. The pump follows "A Self-Start-Up Sub-Threshold DC/DC Boost Converter Using Bootstrap Driver for Self-Powered Sensor Nodes" (Sections 2.1 to 2.3), recomputed for SG13G2.

Each primitive is a Python generator that draws with klayout.db and the kit's SG13_dev PCells, and a netlist writer that gives the SPICE subcircuit of the same parameters without reading the layout. The sizes live in one file, `irolatch/sizes.py`, which every generator and writer reads. The sizing code writes that file (see Sizing below).

## Cells

| Cell | Contents | Ports |
|---|---|---|
| tub | One NMOS charge-transfer switch (1.5 um of 0.35 um, 1 finger) and its 0.3 um auxiliary bulk-tie NMOS, alone in a p-well isolated by nBuLay and an NWell ring with an n+ tap, inside a p+ guard ring | D, G, S, TIE, B, ISO, VSS |
| cts_pair | The four switches of one latched stage. Two NMOS switches, each in its own tub, and two PMOS switches (15 um of 0.26 um, 3 fingers, 1.5 um auxiliary), each in its own n-well, with the four auxiliary devices that tie each bulk to the stage node | IN, OUT, P, Q, VOUT, VSS |
| stacked_inverter_tied, _dynamic, _static | One stage of the ring oscillator, two series NMOS and two series PMOS (0.3 um and 1.2 um of 0.5 um) with all gates on A. The option sets the bodies. Tied puts them on the rails, and the ring uses it. Dynamic puts both NMOS in one tub with the p-well on A and the PMOS n-well on A. Static puts the p-well on BN and the n-well on BP | A, Y, VIN, VSS, and BN, BP for static |
| bootstrap, bootstrap_final | Two cap_cmim capacitors CB1 and CB2, three NMOS and three PMOS of 0.5 um by 0.5 um. OUT is lifted above VIN and OUTB pulled below VSS, by less than VIN at the pump's sizes, both in phase with IN, to drive the gates of a final inverter. The smallest listed size, bootstrap_min, fails to lift OUT above VIN (seen on 9ec8391 with a bench that is not committed). bootstrap is the driver behind the ring (3.5 x 3.5 um capacitors), bootstrap_final the last stage of each tapered buffer (6 x 6 um) | IN, INB, OUT, OUTB, VIN, VSS |
| cap_array | The six pumping capacitors (stages 1 to 3, branches P and Q) as one common-centroid array of equal cap_cmim units, each capacitor with its own pair of plates | P1 to P3, Q1 to Q3 (top plates), P1_BOTTOM to Q3_BOTTOM |
| stop_nor | The ring's NOR stage, a stacked inverter stage with a 0.3 um STOP NMOS to VSS and a 4.8 um STOP PMOS in series on the VIN side, 0.5 um channels, bodies on the rails | A, STOP, Y, VIN, VSS |
| ring_oscillator | Block of four stacked_inverter_tied stages and stop_nor in a ring. STOP low runs it, STOP high stops it with R5 low and R1, R3 high | STOP, R1, R3, VIN, VSS |
| phase_generator | Block of eight devices that turns the bootstrap driver's boosted pair GN and GP into the phases A and B with equal delay, through a split-gate inverter and an inverter on A and a split-gate inverter and an always-on transmission gate on B. Path A's inverter has a 0.3 um NMOS under a 2.0 um PMOS, which centres the CLK duty on the extracted block | GN, GP, A, B, VIN, VSS |
| buffers | Block of the two clock chains, each two stacked inverters, a bootstrap_final cell and a final pair (3 um NMOS, 4 um PMOS of 0.13 um, bodies on their sources), and the CLKOUT buffer of two stacked inverters hung on the ring's R1. The three stage sizes that the library lacks are cells of their own, named stacked_inverter_tied_nW_pW_lL | A, B, R1, CLK, CLKB, CLKOUT, VIN, VSS |
| clockgen | The clock generator. ring_oscillator, the bootstrap driver's input pair of two stacked inverters (0.6/2.2 um and 1.2/4.4 um of 0.5 um, cells of their own), the bootstrap driver cell, phase_generator and buffers, wired as one block on Metal1 to Metal4. STOP low runs the clocks, STOP high parks CLK low and CLKB high | VIN, STOP, CLK, CLKB, CLKOUT, VSS |
| pump | The charge pump. Three cts_pair stages in series from VIN to VOUT under cap_array, and clockgen beside the array. CLK drives the bottom plates of P1, Q2 and P3, CLKB those of Q1, P2 and Q3, through wires of equal length | VIN, VOUT, STOP, CLKOUT, VSS |

In the tub, TIE is the source of the auxiliary device, so the bulk B follows TIE while the gate G is high. In cts_pair every TIE is tied to its switch's stage node (P or Q). That is the lower terminal of an NMOS switch while it conducts, and the higher terminal of a PMOS switch. The tub rings connect to VOUT and the guard rings to VSS. In stacked_inverter and bootstrap the tub rings connect to VIN. The pump therefore holds tub rings on two nets, six on VOUT in its stages and three on VIN in the clock generator's bootstrap cells. In the static option keep BN at or below VIN, because a higher BN forward-biases the p-well into the ring.

The bootstrap cell at the pump's sizes falls short of its own transient test, which loads it with 20 fF, several times the gates that it drives in the clock path. With 10 ns input edges at tt 27 C, OUT reaches 0.251 V against 0.64 V and OUTB falls only to 0.109 V against -0.24 V (tests/test_bootstrap.py, listed as `miss:bootstrap_swing` in signoff/pending). In the clock path the same cell serves the extracted clock generator, which meets its swing and duty rows at the seven corners (doc/clock_study.rst, Extraction).

Every generator reads its sizes from `irolatch/sizes.py`, accepts a bounded range of each parameter and refuses the rest with a clear error. The library keeps each primitive drawn at a fixed list of sizes beside the pump's sizes, so that DRC and LVS hold the whole range on every run. Each list holds the two ends of the range and a few uneven sizes. For the switches it also holds the eight random sizes (seed 20261223) on which the generators once broke the grid rules.

| Primitive | Accepted range | Listed cells |
|---|---|---|
| tub, cts_pair | channel 0.13 to 1.0 um, 1 to 16 fingers of 0.5 to 10 um, auxiliary device 0.3 to 5 um | tub_min, tub_max, tub_size1 to tub_size8, and the same for cts_pair |
| stacked_inverter | each width 0.3 to 5 um, channel 0.13 to 1.0 um, each body option | stacked_inverter_OPTION_min, _max, _size1 to _size3 |
| bootstrap | capacitor sides 2.4 to 75 um, widths 0.3 to 10 um, channel 0.13 to 1.0 um | bootstrap_final, bootstrap_min, bootstrap_max, bootstrap_size1 to bootstrap_size3 |
| cap_array | units 7.2 to 40 um wide and 3.0 to 40 um long, 2 to 8 units of each capacitor (an even number) | cap_array_min, cap_array_max, cap_array_size1 to cap_array_size3 |
| stop_nor, ring_oscillator, phase_generator, buffers, clockgen, pump | the pump's sizes only, so they accept no parameter | none |

![tub](doc/pictures/tub.png)

![cts_pair](doc/pictures/cts_pair.png)

![stacked_inverter_tied](doc/pictures/stacked_inverter_tied.png)

![bootstrap](doc/pictures/bootstrap.png)

![bootstrap_final](doc/pictures/bootstrap_final.png)

![cap_array](doc/pictures/cap_array.png)

![ring_oscillator](doc/pictures/ring_oscillator.png)

![phase_generator](doc/pictures/phase_generator.png)

![buffers](doc/pictures/buffers.png)

![clockgen](doc/pictures/clockgen.png)

![pump](doc/pictures/pump.png)

The pump is 176.445 um by 83.8 um, which signoff's area figure gives as 14,786 um2 (`signoff run` on the pump alone, --only drc,lvs,pex). That meets the specification's area row of 15,000 um2 and misses its stretch row of 10,000 um2, because the array stays off the clock generator, whose bootstrap cells draw MIM of their own.

### The pump's ports

| Port | Direction | Description |
|---|---|---|
| VIN | supply in | Harvester input, 0.30 V to 0.40 V. Supplies the clock generator and stage 1 |
| VOUT | supply out | Pumped output, near 1.4 V with no load. The benches load it with 1 pF and, in the load bench, 100 nA |
| STOP | input | Ring stop, a VIN-domain level. Low or unpowered runs the ring, high parks CLK low and CLKB high. Tie it to VSS for a free-running pump |
| CLKOUT | output | Buffered copy of the ring clock at VIN level, for a burst controller's counter |
| VSS | ground | Substrate and ground |

### Measured figures

The specification's rows on the extracted pump (`parasitics = "c"`) at ten corners, the seven of the specification and fs 0 C, fs 75 C and sf 0 C that signoff/pump.toml adds, from the .ci/run on a clean clone of f827d07 on two cores on 2026-12-24, whose `make test` runs `signoff run signoff/pump.toml`. doc/datasheet.rst gives every corner from a run of the same commit, and doc/runtime.rst the cost of every run.

| Row | Limit | Worst of ten corners |
|---|---|---|
| no-load output | at least 1.20 V | 1.446 V at ss 75 C |
| no-load output, 40-sample Monte Carlo at ss 0 C and ff 75 C | at least 1.12 V | 1.381 V |
| settling to 90% | at most 300 us | 33.0 us at ss 0 C |
| self-start | 1 | 1 at every corner |
| output at 100 nA | at least 1.00 V | 1.359 V at ss 0 C |
| input power at no load | 5 uW at tt 27 C, 15 uW at ff 75 C | 1.88 uW, 5.37 uW |
| area | 15,000 um2 | 14,786 um2 |
| self-start at VIN = 0.30 V (stretch) | 1 | 1 at every corner |
| ripple at 100 nA (stretch) | 10 mV | 34.3 mV at fs 0 C, missed |
| efficiency at 100 nA (stretch) | 30% | 2.62% at ff 75 C, missed |
| area (stretch) | 10,000 um2 | 14,786 um2, missed |

Of the planted faults, the switches at a tenth of their width fail the output row at 100 nA (0.653 V at ss 0 C), and the auxiliary bulk ties on VSS fail it too (0.916 V). Neither is caught by the row that the specification names for it, settling and self-start, and both stay in signoff/pending with their figures (doc/checks.rst).

### Burst regulation

The burst controller rtl/burst_controller.v parks the ring through STOP while VOUT lies above a comparator threshold, and a reservoir beside the load holds the rail between bursts (doc/regulation.rst). The comparator is a bench element until the second phase, an ideal one with no delay, offset or hysteresis, and the band's figures below hold only for it (doc/regulation.rst, The loop). These figures come from `signoff sim signoff/pump_benches.toml steady startup load clock regulation cold_start droop -j 6 --out build/datasheet/benches` on f827d07, after the clock generator's mend, at the seven corners on the extracted pump with the controller in ngspice's d_cosim. CI judges the band and the efficiency at tt 27 C, ss 0 C and ff 0 C, and the cold start and the parked droop at tt 27 C, ss 0 C and ff 75 C.

| Figure | Worst of seven corners | Target |
|---|---|---|
| highest VOUT, no load and 100 nA | 1.205 V at ff 75 C, 100 nA | at most 1.26 V |
| lowest VOUT, no load and 100 nA | 1.160 V at ss 0 C, 100 nA | at least 1.14 V |
| cold start from VIN at 0 V, entry into the band | 101.2 us at ss 0 C | at most 1 ms |
| parked droop, 100 nA | 7.00 mV/us at ff 75 C | at most 13.6 mV/us |
| parked droop, no load | 0.85 mV/us at ff 75 C | at most 13.6 mV/us |
| efficiency at 100 nA | 34.3% at ss 0 C (40.7% best), against 2.6% to 24.7% free running | 30% (stretch) |
| efficiency at 1 uA, where the free-running output clears 1.26 V | 40.7% at ff 75 C | 30% (stretch) |
| ripple at 100 nA | 41.2 mV at ff 75 C, 3 pumped periods a burst | 10 mV (stretch), missed |

The sizing chose a 13 pF reservoir and a threshold of 1.165 V (RESERVOIR_PF and THRESHOLD_V of irolatch/sizes.py). The ripple row misses because every burst pumps at least three periods into 14 pF (doc/regulation.rst, Ripple under regulation).

The pictures are rendered by `make pictures` from the built layouts of the cells at the pump's sizes. doc/pictures/stop_nor.png holds the NOR stage alone.

## Views

Beside its layout and schematic the pump has four views for the blocks that use it. doc/datasheet.rst gathers them with the specification's figures.

| View | File | Made by | Checked by |
|---|---|---|---|
| xschem symbol | views/pump.sym | drawn | tests/test_views_schematic.py exports views/regulation_tb.sch with `xschem -n -x -q` and compares its pump instance and every card with benches/regulation.sp |
| testbench schematic | views/regulation_tb.sch, its netlist views/regulation_tb.spice | drawn, netlist by `make views` | the same test |
| LEF abstract | views/pump.lef | `make lef` writes build/lef/pump.lef from the layout | signoff's lef check, and its rebuilt check against build/lef/pump.lef |
| Verilog-A model | views/pump.va with its parameters views/pump_tt27.spice | written, parameters fitted by `python3 -m irolatch.veriloga fit` | `make veriloga` compiles it with OpenVAF and compares it with the extracted pump at tt 27 C after signoff, failing beyond 10% |
| datasheet | doc/datasheet.rst | `make datasheet` renders its tables and plots from a run of signoff/pump_benches.toml and the load sweeps | the tests of tests/test_datasheet.py |

## Sizing

`make sizes` runs `python3 -m irolatch.sizing build/sizes.py`. It measures the switches' operating points at ss 0 C, tt 27 C and ff 75 C, chooses the switch widths and lengths whose frequency window, from the lowest clock of the 100 nA row at ss 0 C to the highest clock of the 15 uW row at ff 75 C, is widest, predicts the pump's figures and writes them with the sizes into build/sizes.py. The build never writes irolatch/sizes.py. To change the sizes, copy build/sizes.py over it and run `make cells`. Signoff's rebuilt check fails while the two differ.

| Figure | Value | Made by |
|---|---|---|
| window | 0.484 MHz to 74.9 MHz | `make sizes` |
| ring, ss 0 C, tt 27 C, ff 75 C | 1.677, 6.772, 16.73 MHz | `python3 -m irolatch.clock_study path --jobs 3` |
| input power of the pump with its clock path, tt 27 C and ff 75 C | 1.41 uW and 4.25 uW | `python3 -m irolatch.clock_study path --jobs 3` |
| lowest clock swing and duty that the sizing assumes | 0.38 V, 0.45 to 0.55 | `make sizes` |
| output at the worst clock, ss 0 C, 100 nA | 1.212 V | `python3 -m pytest -s tests/test_sizing_predictions.py` |
| clockgen on its extracted netlist, ten corners (.ci/run of f827d07) | 1.40 to 15.3 MHz, swing 96.4% to 99.7%, CLK and CLKB duty 46.9% to 53.8%, parked at every corner | `signoff run signoff/pump.toml` |

doc/sizing.rst explains the equations, alpha, the window and every prediction with the simulation that it was compared with. doc/clock_study.rst holds the clock path.

## Set-up

On a fresh machine with the tools below, two commands do everything.

| Command | What it does |
|---|---|
| `make` | Installs the Python packages of requirements.txt, writes build/sizes.py, draws every library cell into build/gds, writes its netlist into build/cells, lists the tub and well junctions into build/junctions and builds the burst controller's library for the regulation and cold-start benches into build/controller |
| `make test` | Runs the own tests, the kit's KLayout LVS deck on every cell, the guard-ring, tub-tie, centroid and antenna checks, the terminal-voltage bench and the burst controller's Icarus bench (`make controller-bench`), two at a time beside `signoff run signoff/pump.toml` with the pump's benches, then the terminal-voltage bench on the extracted clock generator and pump, the rerun of three Monte Carlo samples that once voided (`make after-signoff`), the Verilog-A model against the extracted pump at tt 27 C (`make veriloga`) and the run-time table |

Only a last line of `SIGNOFF PASS` from `signoff run` means signed off. `SIGNOFF OPEN` means that everything that failed is listed in signoff/pending, which CI prints. signoff does not judge the project's own rows of signoff/pending (faults, benches and views not built yet, and listed misses), so the run can end `SIGNOFF PASS` while they stand, and no release is cut until the list is empty.

Other targets are `make lef`, `make views`, `make veriloga`, `make datasheet`, `make clock-comparison`, `make crossings`, `make outside-ci`, `make controller`, `make pictures`, `make regulation-plots`, `make kit-lvs`, `make guard-ring`, `make tub-tie`, `make centroid`, `make antenna`, `make runtime`, `make after-signoff`, and `make cells`, which renews the committed netlists in cells/ after a change of sizes.

`make size-review SEED=N COUNT=K` draws K random accepted sizes of every primitive from seed N, builds them into build/review and judges them with signoff's DRC and LVS. It prints a score and gates nothing. With seed 20261224 and four sizes each, 20 of 20 cells passed, and with seed 20261225 and twelve sizes each, 60 of 60 passed (runs of `python3 -m irolatch.size_review` on commit ee811ee, whose generators are the ones here).

Every KLayout run of the project goes through `python3 -m irolatch.klayout_run SCRIPT NAME=VALUE ...`, which gives the run a temporary folder of its own. The kit's PCell library writes its preprocessed modules under fixed names in the temporary folder and deletes them afterwards, so two runs that share the folder can break each other.

A test case that fails stays in the suite. Its row in signoff/pending starts with `miss:` and names it as `case tests/FILE.py::TEST`, and pytest then expects it to fail. A listed case that passes fails the run until its row leaves the list.

## Tools

| Tool | Use |
|---|---|
| KLayout 0.30 with the kit's SG13_dev PCells (KLAYOUT_PATH set to the kit's klayout folder) | drawing, pictures, KLayout LVS |
| IHP SG13G2 kit under PDK_ROOT | models, rules, PCells |
| ngspice 45 | benches and the junction test |
| xschem | the symbol and the testbench schematic's netlist |
| Magic and Netgen | extraction and LVS inside signoff |
| Icarus Verilog and Yosys | the burst controller's bench, on the RTL and on the synthesized netlist |
| Verilator, through ngspice's vlnggen script | the burst controller's library for d_cosim |
| OpenVAF | compiling the Verilog-A view for ngspice |
| `signoff` | the project's sign-off command |
| Python 3.11 with the packages of requirements.txt | generators, checks and tests |

Every package the design needs is served by the registries here, so none is replaced by a nearer one.

## Documents

| Document | Contents |
|---|---|
| doc/datasheet.rst | the pump's datasheet: ports, pin-out, views, the specification's figures at every corner and the Monte Carlo, regulation, load and the behavioural model |
| doc/clock_comparison.rst | the bench that drives the pump's stages with bench clocks of the same frequency and swing and a swept dead time, against the own cross clocks at three corners |
| doc/crossings.rst | the corner crossings inside the specification's ranges, skewed, low-input and opposite MIM corners, with every figure and miss |
| doc/design_review.rst | the findings of the four reviews of the plan, with the test that covers each |
| doc/regulation.rst | the burst controller, the loop's sizing, and the band, cold start, parked droop, efficiency and ripple at the seven corners |
| doc/junctions.rst | the include of tub and well junctions that the benches attach |
| doc/checks.rst | the own checks: guard ring, tub tie, centroid, antenna, the KLayout LVS run and the terminal-voltage bench |
| doc/sizing.rst | the sizing code, its equations, the frequency window and its predictions against simulation |
| doc/benches.rst | the pump's specification benches, how to run them, and their figures on the extracted pump at every corner |
| doc/pump_attempts.rst | the attempts to improve the pump beyond its rows, such as its switched capacitance |
| doc/runtime.rst | the periods and seconds of every bench run in CI, and the time of .ci/run on two cores |
| doc/clock_study.rst | the clock path at schematic level, its body options, sizes and figures at three corners |
| signoff/pending | everything that is not met or not built yet |
