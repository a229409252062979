# Irolatch

Irolatch is a Python library of IHP SG13G2 layout primitives. Its first block is a self-starting three-stage latched charge pump that lifts a 0.40 V photovoltaic cell to a rail near 1.2 V, with no inductor and no external kick. The pump follows "A Self-Start-Up Sub-Threshold DC/DC Boost Converter Using Bootstrap Driver for Self-Powered Sensor Nodes" (Sections 2.1 to 2.3), recomputed for SG13G2.

Each primitive is a Python generator that draws with klayout.db and the kit's SG13_dev PCells, and a netlist writer that gives the SPICE subcircuit of the same parameters without reading the layout. The sizes live in one file, `irolatch/sizes.py`, which every generator and writer reads.

## Cells

| Cell | Contents | Ports |
|---|---|---|
| tub | One NMOS charge-transfer switch (10 um, 2 fingers) and its 1 um auxiliary bulk-tie NMOS, alone in a p-well isolated by nBuLay and an NWell ring with an n+ tap, inside a p+ guard ring | D, G, S, TIE, B, ISO, VSS |
| cts_pair | The four switches of one latched stage. Two NMOS switches, each in its own tub, and two PMOS switches, each in its own n-well, with the four auxiliary devices that tie each bulk to the stage node | IN, OUT, P, Q, VOUT, VSS |

The library also holds tub_min and cts_pair_min, the same cells at the smallest sizes the generators draw (1 um switches of two 0.5 um fingers and 0.3 um auxiliary devices). They keep the generators' range under DRC and LVS while the sizing code moves the pump's sizes. A generator rejects any narrower finger or auxiliary device, and any negative or off-grid length, with a clear error.

In the tub, TIE is the source of the auxiliary device, so the bulk B follows TIE while the gate G is high. In cts_pair every TIE is tied to its switch's stage node (P or Q). That is the lower terminal of an NMOS switch while it conducts, and the higher terminal of a PMOS switch. The tub rings connect to VOUT and the guard rings to VSS.

![tub](doc/pictures/tub.png)

![cts_pair](doc/pictures/cts_pair.png)

The pictures are rendered by `make pictures` from the built layouts.

## Set-up

On a fresh machine with the tools below, two commands do everything.

| Command | What it does |
|---|---|
| `make` | Installs the Python packages of requirements.txt, draws every library cell into build/gds, writes its netlist into build/cells and lists the tub and well junctions into build/junctions |
| `make test` | Runs the own tests, the kit's KLayout LVS deck on every cell, the guard-ring and tub-tie checks and `signoff run signoff/pump.toml` |

Only a last line of `SIGNOFF PASS` from `signoff run` means signed off. `SIGNOFF OPEN` means that everything that failed is listed in signoff/pending, which CI prints. The pump, its benches and most of its cells are not built yet, so the run ends open.

Other targets are `make pictures`, `make kit-lvs`, `make guard-ring`, `make tub-tie`, and `make cells`, which renews the committed netlists in cells/ after a change of sizes.

## Tools

| Tool | Use |
|---|---|
| KLayout 0.30 with the kit's SG13_dev PCells (KLAYOUT_PATH set to the kit's klayout folder) | drawing, pictures, KLayout LVS |
| IHP SG13G2 kit under PDK_ROOT | models, rules, PCells |
| ngspice 45 | benches and the junction test |
| Magic and Netgen | extraction and LVS inside signoff |
| OpenVAF, Verilator, Icarus Verilog | the Verilog-A view and the burst controller, when built |
| `signoff` | the project's sign-off command |
| Python 3.11 with the packages of requirements.txt | generators, checks and tests |

Every package the design needs is served by the registries here, so none is replaced by a nearer one.

## Documents

| Document | Contents |
|---|---|
| doc/design_review.rst | the findings of the design review of the plan and the second review, with the test that covers each |
| doc/junctions.rst | the include of tub and well junctions that the benches attach |
| doc/checks.rst | the own layout checks, guard ring and tub tie, and the KLayout LVS run |
| signoff/pending | everything that is not met or not built yet |
